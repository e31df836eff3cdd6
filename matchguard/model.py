"""Small-signal model of the matchguard LNA.

Every two-terminal passive is r + j omega l (coils, bond wire), r + 1/(j omega c) (capacitors)
or r (resistors), and is noisy at the corner's temperature with a current density of
4 k T Re(y).  A transistor is y = g + j omega c over its gate, drain and source with the bulk at
ground; the gate row's conductance grows as f^2 from its value at the frequency it was taken at.
Its noise is the pair of short-circuit currents at gate and drain, returned at the source, with
correlation matrix CY.  M2's gate is an ideal AC ground (the ideal cascode).

    rfin --LG-- g --Cdc-- g1 --RB-- ac ground         pad: y_pad over (rfin, vdd)
    M1 (g1, x, s), s --LS-- 0, M2 (0, d, x)
    vddc --LD-- d --Cout-- rfout                       sup --bond wire-- vdd, decap over vdd, vddc

F = 1 + N_amp / N_source, with the source at T0 = 290 K and the load noiseless, as the noise
bench measures it.

IIP3 comes from the drain currents' power series about the operating point, M1's in its
gate-source and drain-source voltages and M2's in its drain and source voltages (its gate is at
AC ground):

    i = sum over p + q = 2, 3 of c_pq u^p w^q

Each signal is a sum of half-amplitudes a_k exp(j k omega t) over mixing products
k = (m, n), m f1 + n f2, with a_-k the conjugate of a_k.  The tones give the first-order node
voltages; the quadratic terms give currents at f1 - f2 and 2 f1 (and their mirror for the
upper product), which the linear network turns into second-order voltages; the cubic terms and
the quadratic terms' products of first- and second-order voltages give the currents at
2 f1 - f2 and 2 f2 - f1.  IIP3 is the available source power per tone at which the mean power of
the two IM3 products at the output reaches the fundamentals'.
"""

from __future__ import annotations

import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .noise import K_BOLTZMANN, T0

__all__ = ["ModelError", "Params", "load_params", "Network", "build", "s_params", "nf_db",
           "s11_max_db", "s21_db", "rejection_db", "iip3_dbm", "ca_to_cy", "noise_parameters",
           "F0", "BAND", "TONES", "Z0"]

F0 = 5.8e9
BAND = np.linspace(5.7e9, 5.9e9, 21)
TONES = (5.7975e9, 5.8025e9)
Z0 = 50.0
KELVIN = 273.15


class ModelError(ValueError):
    """The model's parameters are missing, garbled or give no answer."""


# parameters

def _complex_matrix(value, shape, where) -> np.ndarray:
    try:
        a = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{where}: not a matrix of numbers") from exc
    if a.shape != (*shape, 2):
        raise ModelError(f"{where}: expected {shape} pairs of (re, im), got shape {a.shape}")
    return a[..., 0] + 1j * a[..., 1]


def _number(table: dict, key: str, where: str, positive: bool = False) -> float:
    if key not in table:
        raise ModelError(f"{where}: no '{key}'")
    try:
        x = float(table[key])
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{where}.{key}: not a number: {table[key]!r}") from exc
    if not math.isfinite(x) or (positive and x <= 0):
        raise ModelError(f"{where}.{key}: {x} is not a usable value")
    return x


@dataclass
class Part:
    """A two-terminal passive: r in series with l or c (c = 0: none), and cp across it."""
    a: str
    b: str
    r: float = 0.0
    l: float = 0.0
    c: float = 0.0
    cp: float = 0.0

    def y(self, f: float) -> complex:
        w = 2 * math.pi * f
        z = self.r + 1j * w * self.l
        if self.c:
            z += 1 / (1j * w * self.c)
        if z == 0:
            raise ModelError(f"part {self.a}-{self.b} is a short")
        return 1 / z + 1j * w * self.cp


@dataclass
class Device:
    """A transistor at its operating point: terminals (g, d, s), bulk at ground."""
    g: np.ndarray          # 3x3 conductance
    c: np.ndarray          # 3x3 capacitance
    cy: np.ndarray         # 2x2 short-circuit noise currents at g and d, A^2/Hz
    f_hz: float            # where g was taken
    series: dict[tuple[int, int], float] = field(default_factory=dict)   # (p, q) -> c_pq

    def y(self, f: float) -> np.ndarray:
        # the gate's conductance is a charging loss, so it scales as f^2; the source row keeps
        # the current balance
        g = self.g.copy()
        extra = g[0] * ((f / self.f_hz) ** 2 - 1)
        g[0] += extra
        g[2] -= extra
        return g + 2j * math.pi * f * self.c

    @property
    def gm(self) -> float:
        return float(self.g[1, 0])

    @property
    def gds(self) -> float:
        return float(self.g[1, 1])

    @property
    def cgs(self) -> float:
        return float(-self.c[0, 2])

    @property
    def cgd(self) -> float:
        return float(-self.c[0, 1])


@dataclass
class Params:
    corner: str
    temp_c: float
    parts: dict[str, Part]
    pad: tuple[np.ndarray, np.ndarray]     # (g, c) 2x2 over (rfin, vdd)
    m1: Device
    m2: Device
    decap: list[Part] = field(default_factory=list)
    wiring: list[Part] = field(default_factory=list)

    @property
    def temp_k(self) -> float:
        return self.temp_c + KELVIN


PARTS = {"lg": ("rfin", "g"), "ls": ("s", "0"), "ld": ("vddc", "d"), "cdc": ("g", "g1"),
         "rb": ("g1", "0"), "cout": ("d", "rfout"), "bond_wire": ("sup", "vdd"),
         "pad_load": ("rfin", "0"), "out_load": ("rfout", "0")}


def _part(table, where, a=None, b=None) -> Part:
    if not isinstance(table, dict):
        raise ModelError(f"{where}: not a table")
    a = a or table.get("a")
    b = b or table.get("b")
    if not a or not b:
        raise ModelError(f"{where}: no nodes")
    values = {k: _number(table, k, where) for k in ("r", "l", "c", "cp") if k in table}
    if not values or any(v < 0 for v in values.values()):
        raise ModelError(f"{where}: needs r, l, c or cp, none negative")
    return Part(str(a), str(b), **values)


def _series(table, where) -> dict[tuple[int, int], float]:
    rows = table.get("series")
    if not isinstance(rows, list) or not rows:
        raise ModelError(f"{where}: no series")
    out = {}
    for row in rows:
        try:
            p, q, c = int(row[0]), int(row[1]), float(row[2])
        except (TypeError, ValueError, IndexError) as exc:
            raise ModelError(f"{where}.series: not rows of (p, q, c): {row!r}") from exc
        if p < 0 or q < 0 or not 2 <= p + q <= 3 or not math.isfinite(c):
            raise ModelError(f"{where}.series: ({p}, {q}, {c}) is not a term of order 2 or 3")
        out[(p, q)] = c
    return out


def _device(table, where) -> Device:
    if not isinstance(table, dict):
        raise ModelError(f"{where}: not a table")
    y = _complex_matrix(table.get("y"), (3, 3), f"{where}.y")
    f = _number(table, "f_hz", where, positive=True)
    cy = _complex_matrix(table.get("cy"), (2, 2), f"{where}.cy")
    if cy[0, 0].real < 0 or cy[1, 1].real < 0:
        raise ModelError(f"{where}.cy: negative noise power")
    return Device(y.real.copy(), y.imag / (2 * math.pi * f), cy, f, _series(table, where))


def load_params(path) -> Params:
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError as exc:
        raise ModelError(f"{path}: no parameter file") from exc
    except json.JSONDecodeError as exc:
        raise ModelError(f"{path}: not JSON ({exc})") from exc
    if not isinstance(table, dict):
        raise ModelError(f"{path}: not a table")
    parts_table = table.get("parts")
    if not isinstance(parts_table, dict):
        raise ModelError(f"{path}: no parts")
    parts = {}
    for name, (a, b) in PARTS.items():
        if name not in parts_table:
            raise ModelError(f"{path}: no part '{name}'")
        parts[name] = _part(parts_table[name], f"parts.{name}", a, b)
    pad = table.get("pad")
    if not isinstance(pad, dict):
        raise ModelError(f"{path}: no pad")
    pad_y = _complex_matrix(pad.get("y"), (2, 2), "pad.y")
    pad_f = _number(pad, "f_hz", "pad", positive=True)
    return Params(
        corner=str(table.get("corner", "")),
        temp_c=_number(table, "temp_c", "params"),
        parts=parts,
        pad=(pad_y.real.copy(), pad_y.imag / (2 * math.pi * pad_f)),
        m1=_device(table.get("m1"), "m1"),
        m2=_device(table.get("m2"), "m2"),
        decap=[_part(p, f"decap[{i}]") for i, p in enumerate(table.get("decap") or [])],
        wiring=[_part(p, f"wiring[{i}]") for i, p in enumerate(table.get("wiring") or [])],
    )


# nodal network

class Network:
    """Nodal admittance matrix with its noise sources, ground is '0'."""

    def __init__(self) -> None:
        self.index: dict[str, int] = {}
        self.stamps: list[tuple[list[str], np.ndarray]] = []
        self.noise: list[tuple[list[tuple[str, str]], np.ndarray, str]] = []

    def node(self, name: str) -> int | None:
        if name == "0":
            return None
        return self.index.setdefault(name, len(self.index))

    def admittance(self, a: str, b: str, y: complex, temp_k: float | None, label: str) -> None:
        self.node(a), self.node(b)
        self.stamps.append(([a, b], np.array([[y, -y], [-y, y]])))
        if temp_k is not None and y.real > 0:
            self.noise.append(([(a, b)], np.array([[4 * K_BOLTZMANN * temp_k * y.real]]), label))

    def block(self, nodes: list[str], y: np.ndarray, temp_k: float | None, label: str) -> None:
        for n in nodes:
            self.node(n)
        self.stamps.append((list(nodes), np.asarray(y)))
        if temp_k is not None:
            hermitian = (y + y.conj().T) / 2
            self.noise.append(([(n, "0") for n in nodes], 4 * K_BOLTZMANN * temp_k * hermitian, label))

    def device(self, gate: str, drain: str, source: str, y: np.ndarray, cy: np.ndarray, label: str) -> None:
        self.block([gate, drain, source], y, None, label)
        self.noise.append(([(gate, source), (drain, source)], cy, label))

    def matrix(self) -> np.ndarray:
        n = len(self.index)
        y = np.zeros((n, n), dtype=complex)
        for nodes, stamp in self.stamps:
            for i, a in enumerate(nodes):
                ia = self.index.get(a)
                if ia is None:
                    continue
                for j, b in enumerate(nodes):
                    ib = self.index.get(b)
                    if ib is not None:
                        y[ia, ib] += stamp[i, j]
        return y

    def incidence(self, pairs: list[tuple[str, str]]) -> np.ndarray:
        a = np.zeros((len(self.index), len(pairs)))
        for k, (p, q) in enumerate(pairs):
            if p != "0":
                a[self.index[p], k] += 1
            if q != "0":
                a[self.index[q], k] -= 1
        return a

    def impedance(self) -> np.ndarray:
        y = self.matrix()
        if not np.all(np.isfinite(y)):
            raise ModelError("the network holds a value that is not finite")
        try:
            return np.linalg.inv(y)
        except np.linalg.LinAlgError as exc:
            raise ModelError("the network has no solution (a node with no path to ground)") from exc


def build(p: Params, f: float, supply_port: bool = False) -> Network:
    """The IP between a 50 ohm source at rfin and a 50 ohm load at rfout, at frequency f."""
    net = Network()
    t = p.temp_k
    net.admittance("rfin", "0", 1 / Z0, T0, "source")
    net.admittance("rfout", "0", 1 / Z0, None, "load")
    if supply_port:
        net.admittance("sup", "0", 1 / Z0, None, "supply port")

    for name, part in p.parts.items():
        a, b = part.a, part.b
        if b == "sup" or a == "sup":
            a, b = [("0" if n == "sup" and not supply_port else n) for n in (a, b)]
        net.admittance(a, b, part.y(f), t, name)

    pad_g, pad_c = p.pad
    net.block(["rfin", "vdd"], pad_g + 2j * math.pi * f * pad_c, t, "pad")
    for part in p.decap:
        net.admittance(part.a, part.b, part.y(f), t, "decap")
    for part in p.wiring:
        net.admittance(part.a, part.b, part.y(f), None, "wiring")

    net.device("g1", "x", "s", p.m1.y(f), p.m1.cy, "m1")
    net.device("0", "d", "x", p.m2.y(f), p.m2.cy, "m2")
    return net


def _port_nodes(supply_port: bool) -> list[str]:
    return ["rfin", "rfout"] + (["sup"] if supply_port else [])


def s_params(p: Params, f: float, supply_port: bool = False) -> np.ndarray:
    net = build(p, f, supply_port)
    z = net.impedance()
    ports = [net.index[n] for n in _port_nodes(supply_port)]
    # a Norton source of 1/Z0 behind each port: S_jk = 2 V_j / E_k - delta_jk
    s = 2 * z[np.ix_(ports, ports)] / Z0
    return s - np.eye(len(ports))


def s21_db(p: Params, f: float = F0) -> float:
    return float(20 * np.log10(abs(s_params(p, f)[1, 0])))


def s11_max_db(p: Params, band=BAND) -> float:
    return float(max(20 * np.log10(abs(s_params(p, f)[0, 0])) for f in band))


def rejection_db(p: Params, f: float = F0) -> float:
    s = s_params(p, f, supply_port=True)
    if s[1, 2] == 0:
        raise ModelError("the supply does not reach the output")
    return float(20 * np.log10(abs(s[1, 0])) - 20 * np.log10(abs(s[1, 2])))


def noise_contributions(p: Params, f: float = F0) -> dict[str, float]:
    """Output noise density at rfout (V^2/Hz) from each labelled source."""
    net = build(p, f)
    z = net.impedance()
    out = z[net.index["rfout"]]
    power: dict[str, float] = {}
    for pairs, cov, label in net.noise:
        transfer = out @ net.incidence(pairs)
        value = float(np.real(transfer @ cov @ transfer.conj()))
        power[label] = power.get(label, 0.0) + value
    return power


def nf_db(p: Params, f: float = F0) -> float:
    power = noise_contributions(p, f)
    source = power.pop("source", 0.0)
    if source <= 0:
        raise ModelError("the source delivers no noise to the output")
    return float(10 * np.log10(1 + sum(power.values()) / source))


# the devices' nonlinear currents: the node pairs of (u, w), and where the current flows
SERIES = {"m1": ((("g1", "s"), ("x", "s")), ("x", "s")),
          "m2": ((("d", "0"), ("x", "0")), ("d", "x"))}


def _mix(x: dict, y: dict) -> dict:
    out: dict = {}
    for (ox, kx), a in x.items():
        for (oy, ky), b in y.items():
            if ox + oy <= 3:
                key = (ox + oy, (kx[0] + ky[0], kx[1] + ky[1]))
                out[key] = out.get(key, 0) + a * b
    return out


class _Mixer:
    """Node voltages of every order at the mixing products of two tones."""

    def __init__(self, p: Params, tones: tuple[float, float]):
        self.p = p
        self.tones = tones
        self.solved: dict[float, tuple[Network, np.ndarray]] = {}

    def freq(self, k: tuple[int, int]) -> float:
        return k[0] * self.tones[0] + k[1] * self.tones[1]

    def network(self, f: float) -> tuple[Network, np.ndarray]:
        if f not in self.solved:
            net = build(self.p, f)
            self.solved[f] = (net, net.impedance())
        return self.solved[f]

    def solve(self, k: tuple[int, int], currents: dict[str, complex]) -> dict[str, complex]:
        """Half-amplitude node voltages at product k for injected currents (negative k: mirror)."""
        f = self.freq(k)
        net, z = self.network(abs(f))
        i = np.zeros(len(net.index), dtype=complex)
        for node, value in currents.items():
            if node != "0":
                i[net.index[node]] += value if f > 0 else np.conj(value)
        v = z @ i
        v = v if f > 0 else np.conj(v)
        return {n: v[j] for n, j in net.index.items()}

    @staticmethod
    def control(volts: dict, pair: tuple[str, str]) -> dict:
        a, b = pair
        return {key: v.get(a, 0) - v.get(b, 0) for key, v in volts.items()}

    def currents(self, volts: dict, order: int, keys) -> dict:
        """The devices' currents of one order at the given products, as node injections."""
        out: dict = {k: {} for k in keys}
        for name, ((pair_u, pair_w), (drain, source)) in SERIES.items():
            u = self.control(volts, pair_u)
            w = self.control(volts, pair_w)
            for (p, q), c in getattr(self.p, name).series.items():
                term = {(0, (0, 0)): 1.0}
                for factor in [u] * p + [w] * q:
                    term = _mix(term, factor)
                for k in keys:
                    i = c * term.get((order, k), 0)
                    out[k][drain] = out[k].get(drain, 0) - i
                    out[k][source] = out[k].get(source, 0) + i
        return out


def iip3_dbm(p: Params, tones: tuple[float, float] = TONES) -> float:
    mixer = _Mixer(p, tuple(sorted(tones)))
    volts: dict = {}
    # first order: each tone's EMF at 1 V peak, a half-amplitude of 0.5
    for k in ((1, 0), (0, 1)):
        first = mixer.solve(k, {"rfin": 0.5 / Z0})
        conj = {n: np.conj(v) for n, v in first.items()}
        volts[(1, k)] = first
        volts[(1, (-k[0], -k[1]))] = conj
    fundamental = np.mean([abs(volts[(1, k)]["rfout"]) ** 2 for k in ((1, 0), (0, 1))])

    second = [(1, -1), (2, 0), (-1, 1), (0, 2)]
    injected = mixer.currents(volts, 2, second)
    for k in second:
        volts[(2, k)] = mixer.solve(k, injected[k])

    products = [(2, -1), (-1, 2)]
    injected = mixer.currents(volts, 3, products)
    im3 = np.mean([abs(mixer.solve(k, injected[k])["rfout"]) ** 2 for k in products])
    if im3 == 0 or not math.isfinite(im3):
        raise ModelError("no third-order product at the output")
    # the products grow as EMF^3 against EMF: they meet at EMF^2 = sqrt(fundamental / im3)
    emf_sq = math.sqrt(fundamental / im3)
    return float(10 * np.log10(emf_sq / (8 * Z0) / 1e-3))


# noise parameters

def ca_to_cy(y: np.ndarray, fmin: float, rn: float, yopt: complex, temp_k: float) -> np.ndarray:
    """Short-circuit noise currents of a 2-port from Fmin (ratio), Rn and Yopt at temp_k."""
    k4t = 4 * K_BOLTZMANN * temp_k
    ca = k4t * np.array([[rn, (fmin - 1) / 2 - rn * np.conj(yopt)],
                         [(fmin - 1) / 2 - rn * yopt, rn * abs(yopt) ** 2]])
    t = np.array([[-y[0, 0], 1], [-y[1, 0], 0]])
    return t @ ca @ t.conj().T


def noise_parameters(y: np.ndarray, cy: np.ndarray, temp_k: float) -> tuple[float, float, complex]:
    """Fmin (ratio), Rn and Yopt of a 2-port from its y and CY, referred to temp_k."""
    k4t = 4 * K_BOLTZMANN * temp_k
    t = np.linalg.inv(np.array([[-y[0, 0], 1], [-y[1, 0], 0]]))
    ca = t @ cy @ t.conj().T / k4t
    rn = ca[0, 0].real
    gopt_sq = ca[1, 1].real / rn - (ca[0, 1].imag / rn) ** 2
    yopt = math.sqrt(max(gopt_sq, 0.0)) + 1j * ca[0, 1].imag / rn
    fmin = 1 + 2 * (ca[0, 1].real + rn * yopt.real)
    return float(fmin), float(rn), complex(yopt)


def figures(p: Params) -> dict[str, float]:
    return {
        "nf_model_db": nf_db(p),
        "s21_model_db": s21_db(p),
        "s11_max_db": s11_max_db(p),
        "rejection_model_db": rejection_db(p),
        "iip3_dbm": iip3_dbm(p),
    }


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m matchguard.model PARAMS.json", file=sys.stderr)
        return 2
    try:
        values = figures(load_params(argv[0]))
    except ModelError as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
