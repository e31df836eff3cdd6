"""Small-signal model of the matchguard LNA.

Every two-terminal passive is r + j omega l (coils, bond wire), r + 1/(j omega c) (capacitors)
or r (resistors), and is noisy at the corner's temperature with a current density of 4 k T Re(y).  A transistor is y = g + j omega c
over its gate, drain and source with the bulk at ground, and its noise is the pair of
short-circuit currents at gate and drain, returned at the source, with correlation matrix CY.
M2's gate is an ideal AC ground (the ideal cascode).

    rfin --LG-- g --Cdc-- g1 --RB-- ac ground         pad: y_pad over (rfin, vdd)
    M1 (g1, x, s), s --LS-- 0, M2 (0, d, x)
    vddc --LD-- d --Cout-- rfout                       sup --bond wire-- vdd, decap over vdd, vddc

F = 1 + N_amp / N_source, with the source at T0 = 290 K and the load noiseless, as the noise
bench measures it.  IIP3 follows from M1's drain current i = g1 v + g2 v^2 + g3 v^3 in its
gate-source voltage v: the second-order currents at 2 omega and at the tone spacing return to v
through the network (T below), so the third-order coefficient becomes

    eps = g3 + (2/3) g2^2 (2 T(delta omega) + T(2 omega)),

the IM3 current at the device is (3/4) eps a^3 for a gate-source amplitude a per tone, and IIP3
is the available source power per tone at which the IM3 product reaches the fundamental at the
output.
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
    series: tuple[float, float, float] = (0.0, 0.0, 0.0)

    def y(self, f: float) -> np.ndarray:
        return self.g + 2j * math.pi * f * self.c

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


def _device(table, where, with_series: bool) -> Device:
    if not isinstance(table, dict):
        raise ModelError(f"{where}: not a table")
    y = _complex_matrix(table.get("y"), (3, 3), f"{where}.y")
    f = _number(table, "f_hz", where, positive=True)
    cy = _complex_matrix(table.get("cy"), (2, 2), f"{where}.cy")
    if cy[0, 0].real < 0 or cy[1, 1].real < 0:
        raise ModelError(f"{where}.cy: negative noise power")
    series = (0.0, 0.0, 0.0)
    if with_series:
        series = tuple(_number(table, k, where) for k in ("g1", "g2", "g3"))
    return Device(y.real.copy(), y.imag / (2 * math.pi * f), cy, series)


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
        m1=_device(table.get("m1"), "m1", True),
        m2=_device(table.get("m2"), "m2", False),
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


def _m1_transfers(p: Params, f: float) -> tuple[complex, complex, complex, complex]:
    """At f: vgs and V(rfout) per volt of source EMF, and per ampere of M1 drain current."""
    net = build(p, f)
    z = net.impedance()
    g1, s, x, out = (net.index[n] for n in ("g1", "s", "x", "rfout"))
    emf = np.zeros(len(net.index), dtype=complex)
    emf[net.index["rfin"]] = 1 / Z0
    v = z @ emf
    inject = np.zeros(len(net.index), dtype=complex)
    inject[x] -= 1
    inject[s] += 1
    w = z @ inject
    return v[g1] - v[s], v[out], w[g1] - w[s], w[out]


def iip3_dbm(p: Params, tones: tuple[float, float] = TONES) -> float:
    f1, f2 = sorted(tones)
    f_im3 = 2 * f1 - f2
    g1, g2, g3 = p.m1.series
    if g1 == 0:
        raise ModelError("M1's gm1 is zero")
    h_gate, h_out, _, _ = _m1_transfers(p, f1)
    _, _, t_spacing, _ = _m1_transfers(p, f2 - f1)
    _, _, t_double, _ = _m1_transfers(p, 2 * f1)
    _, _, _, z_im3 = _m1_transfers(p, f_im3)
    eps = g3 + (2 / 3) * g2 ** 2 * (2 * t_spacing + t_double)
    if eps == 0:
        raise ModelError("no third-order term")
    emf_sq = abs(h_out) / (0.75 * abs(eps) * abs(z_im3) * abs(h_gate) ** 3)
    watts = emf_sq / (8 * Z0)
    return float(10 * np.log10(watts / 1e-3))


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
