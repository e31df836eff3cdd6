"""Block simulations for the model at one corner, and the transistors' own NF."""

from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .netlist import Element, NetlistError, flatten, read_subckts, spice_number
from .noise import NoiseError, nf_db_at

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuit" / "matchguard.sp"
NOISE_BENCH = ROOT / "benches" / "noise.sp"
F0 = model.F0
SWEEP_POINTS = 10     # a side, on each swept voltage
NGSPICE_SECONDS = 600


class BenchError(RuntimeError):
    """A block simulation failed or gave nothing to read."""


# decks

def assemble(path: Path, cells: set[str], seen: set[Path] | None = None) -> list[str]:
    """A deck's lines with its .include files inlined and the netlist's own cells left out."""
    title = seen is None
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    out: list[str] = []
    skipping = False
    lines = path.read_text().splitlines()
    for line in lines[1:] if title else lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".include":
            out += assemble(path.parent / words[1].strip("'\""), cells, seen)
        elif head == ".subckt" and words[1].lower() in cells:
            skipping = True
        elif head == ".ends" and skipping:
            skipping = False
        elif head == ".end" or skipping:
            continue
        else:
            out.append(line)
    return out


def bench_circuit(path: Path, cells: set[str]) -> list[str]:
    """The element lines of a bench deck, without its .control block."""
    out, control = [], False
    for line in assemble(path, cells):
        head = line.split()[0].lower() if line.split() else ""
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif not control:
            out.append(line)
    return out


def deck(title: str, body: list[str], control: list[str]) -> str:
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", *body,
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def failures(log: str) -> list[str]:
    """The lines of an ngspice log that say an analysis failed."""
    # a singular matrix that gmin stepping gets past is only a warning; a failed analysis says so
    return [ln for ln in log.splitlines()
            if re.search(r"^\s*error|fatal|aborted|converge|timestep too small|no such vector", ln, re.I)
            and "osdi" not in ln.lower()]


def run(workdir: Path, name: str, text: str) -> str:
    path = workdir / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                              text=True, timeout=NGSPICE_SECONDS)
    except FileNotFoundError as exc:
        raise BenchError("ngspice is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{name}: ngspice ran over {NGSPICE_SECONDS} s") from exc
    log = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(log)
    fatal = failures(log)
    if done.returncode != 0 or fatal:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(fatal[:3])}")
    return log


def printed(log: str, names: list[str]) -> dict[str, complex]:
    """'name = re[,im]' lines of an ngspice print, each name exactly once."""
    values: dict[str, complex] = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([^\s=]+)\s*=\s*([-+0-9.eE]+)(?:\s*,\s*([-+0-9.eE]+))?\s*$", line)
        if match and match.group(1).lower() in names:
            key = match.group(1).lower()
            if key in values:
                raise BenchError(f"{key} printed twice")
            values[key] = complex(float(match.group(2)), float(match.group(3) or 0))
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return values


def read_raw(path: Path) -> dict[str, float]:
    """An ASCII raw file of one operating point: name -> value."""
    if not path.is_file():
        raise BenchError(f"{path.name}: not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(ln.split(":")[1] for ln in lines if ln.startswith("No. Variables")))
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1] for i in range(count)]
        at = lines.index("Values:") + 1
        tokens = " ".join(lines[at:]).split()
        numbers = [float(t) for t in tokens[1:1 + count]]
    except (StopIteration, ValueError, IndexError) as exc:
        raise BenchError(f"{path.name}: not an ASCII raw file of one point") from exc
    if len(numbers) != count:
        raise BenchError(f"{path.name}: {len(numbers)} values for {count} names")
    return {re.sub(r"^v\((.*)\)$", r"\1", n.lower()).replace("\\", ""): v for n, v in zip(names, numbers)}


# the blocks, found by their nets

def find(elements: list[Element], test, what: str, many: bool = False) -> list[Element]:
    found = [e for e in elements if test(e)]
    if not found or (len(found) > 1 and not many):
        raise BenchError(f"{what}: found {len(found)} in the netlist")
    return found


def mos(elements, gate: str, terminal: str) -> list[Element]:
    return find(elements, lambda e: e.model.lower() == "sg13_lv_nmos" and e.nodes[1] == gate
                and terminal in (e.nodes[0], e.nodes[2]), f"nMOS with gate {gate} on {terminal}", many=True)


def two_terminal(elements, model_name: str, a: str, b: str) -> Element:
    return find(elements, lambda e: e.model.lower() == model_name and {e.nodes[0], e.nodes[1]} == {a, b},
                f"{model_name} between {a} and {b}")[0]


def other_terminal(device: Element, terminal: str) -> str:
    return device.nodes[2] if device.nodes[0] == terminal else device.nodes[0]


# block simulations

def operating_point(workdir: Path, cells: set[str]) -> tuple[dict[str, float], float]:
    """The whole IP as the noise bench has it: operating point and the transistors' NF."""
    body = bench_circuit(NOISE_BENCH, cells)
    control = ["op", "set filetype=ascii", "write op.raw", "noise v(rfout) Vin lin 1 5.8e9 5.8e9",
               "setplot noise1", "wrdata noise.txt inoise_spectrum"]
    run(workdir, "ip", deck("the IP at its operating point, and its noise", body, control))
    try:
        nf = nf_db_at(workdir / "noise.txt", F0, quiet_source=True)
    except NoiseError as exc:
        raise BenchError(f"transistor NF: {exc}") from exc
    return read_raw(workdir / "op.raw"), nf


def voltage(op: dict[str, float], net: str, core_ports: list[str]) -> float:
    if net == "0":
        return 0.0
    for key in ((f"xdut.{net}", net) if net in core_ports else (f"xdut.xcore.{net}",)):
        if key in op:
            return op[key]
    raise BenchError(f"no operating point for net {net}")


def device_y(workdir: Path, name: str, lines: list[str], bias: dict[str, float]) -> np.ndarray:
    """3x3 admittance over (g, d, s) at F0, bulk at ground, from three AC runs."""
    body = [*lines, *(f"V{t} {t} 0 dc {bias[t]:.9g} ac 0" for t in "gds")]
    control = []
    for k, t in enumerate("gds"):
        control += [f"alter V{t} acmag = 1"] + ([f"alter V{'gds'[k - 1]} acmag = 0"] if k else [])
        control += [f"ac lin 1 {F0:g} {F0:g}"]
        control += [f"let y{u}{t} = -i(V{u})" for u in "gds"]
        control += [f"print {' '.join(f'y{u}{t}' for u in 'gds')}"]
    log = run(workdir, name, deck(f"{name}: small-signal admittance", body, control))
    names = [f"y{u}{t}" for t in "gds" for u in "gds"]
    values = printed(log, names)
    return np.array([[values[f"y{u}{t}"] for t in "gds"] for u in "gds"])


def device_noise(workdir: Path, name: str, lines: list[str], bias: dict[str, float], temp_k: float) -> np.ndarray:
    """CY of the common-source 2-port (gate, drain) from ngspice's sp noise parameters."""
    body = [*lines, f"Vs s 0 dc {bias['s']:.9g}"]
    for port, t in ((1, "g"), (2, "d")):
        body += [f"Vdc{t} b{t} 0 dc {bias[t]:.9g}", f"Lfeed{t} b{t} {t} 1u", f"Cblock{t} p{t} {t} 1u",
                 f"Vport{t} p{t} 0 dc 0 ac {1 if port == 1 else 0} portnum {port} z0 50"]
    control = [f"sp lin 1 {F0:g} {F0:g} 1", "print nfmin rn sopt s_1_1 s_1_2 s_2_1 s_2_2"]
    log = run(workdir, name, deck(f"{name}: noise parameters", body, control))
    v = printed(log, ["nfmin", "rn", "sopt", "s_1_1", "s_1_2", "s_2_1", "s_2_2"])
    s = np.array([[v["s_1_1"], v["s_1_2"]], [v["s_2_1"], v["s_2_2"]]])
    y = np.linalg.inv(np.eye(2) + s) @ (np.eye(2) - s) / model.Z0
    gamma = v["sopt"]
    yopt = (1 - gamma) / (1 + gamma) / model.Z0
    # ngspice refers these to the circuit's own temperature, not to 290 K
    return model.ca_to_cy(y, 10 ** (v["nfmin"].real / 10), v["rn"].real, yopt, temp_k)


def power_series(workdir: Path, name: str, lines: list[str], bias: dict[str, float],
                 swept: tuple[tuple[str, float], tuple[str, float]]) -> list[list[float]]:
    """Terms c_pq (p + q = 2, 3) of the drain current in two terminal voltages about the bias.

    The other terminal is held. A DC sweep over a grid of +-half-width on each, fitted to fifth
    order in both.
    """
    (u, half_u), (w, half_w) = swept
    body = [*lines, *(f"V{t} {t} 0 dc {bias[t]:.9g}" for t in "gds")]
    step_u, step_w = half_u / SWEEP_POINTS, half_w / SWEEP_POINTS
    control = [f"dc V{u} {bias[u] - half_u:.9g} {bias[u] + half_u + step_u / 2:.9g} {step_u:.9g} "
               f"V{w} {bias[w] - half_w:.9g} {bias[w] + half_w + step_w / 2:.9g} {step_w:.9g}",
               "set wr_singlescale", f"wrdata {name}.txt -i(Vd) v({w})"]
    run(workdir, name, deck(f"{name}: drain current against two terminal voltages", body, control))
    try:
        data = np.loadtxt(workdir / f"{name}.txt", ndmin=2)
    except (OSError, ValueError) as exc:
        raise BenchError(f"{name}.txt: {exc}") from exc
    points = (2 * SWEEP_POINTS + 1) ** 2
    if data.shape != (points, 3) or not np.all(np.isfinite(data)):
        raise BenchError(f"{name}.txt: {data.shape[0]} points of {data.shape[1]} columns, expected {points} of 3")
    x = (data[:, 0] - bias[u]) / half_u
    y = (data[:, 2] - bias[w]) / half_w
    terms = [(p, q) for p in range(6) for q in range(6 - p)]
    basis = np.stack([x ** p * y ** q for p, q in terms], axis=1)
    coef, *_ = np.linalg.lstsq(basis, data[:, 1], rcond=None)
    return [[p, q, float(c / (half_u ** p * half_w ** q))] for (p, q), c in zip(terms, coef) if 2 <= p + q <= 3]


def passives(workdir: Path, parts: dict[str, tuple[str, str]], include: list[str], params: list[str]) -> dict[str, complex]:
    """Impedance at F0 of each part alone, driven between its first node and ground."""
    body = [*include, *params]
    names = list(parts)
    for k, name in enumerate(names):
        line, third = parts[name]
        words = line.split()
        body += [f"Vp{k} n{k} 0 dc 0 ac 1", " ".join([f"X{k}_{name}", f"n{k}", "0", *(["0"] if third else []), *words])]
    control = [f"ac lin 1 {F0:g} {F0:g}", *(f"let z{k} = -1/i(Vp{k})" for k in range(len(names))),
               f"print {' '.join(f'z{k}' for k in range(len(names)))}"]
    log = run(workdir, "passives", deck("passives, each alone", body, control))
    values = printed(log, [f"z{k}" for k in range(len(names))])
    return {name: values[f"z{k}"] for k, name in enumerate(names)}


def pad_block(workdir: Path, core_ports: list[str], op, forced: list[str]) -> np.ndarray:
    """Admittance over (rfin, vdd) of the core with its outer ports held at their bias."""
    nets = [p if p in forced else (f"n_{p}" if p != "vss" else "0") for p in core_ports]
    body = [f"Xc {' '.join(nets)} core"]
    body += [f"V{p} {p} 0 dc {voltage(op, p, core_ports):.9g} ac 0" for p in forced]
    control = []
    for k, drive in enumerate(("rfin", "vdd")):
        control += [f"alter V{drive} acmag = 1"] + (["alter Vrfin acmag = 0"] if k else [])
        control += [f"ac lin 1 {F0:g} {F0:g}", f"let yr{drive} = -i(Vrfin)", f"let yv{drive} = -i(Vvdd)",
                    f"print yr{drive} yv{drive}"]
    log = run(workdir, "pad", deck("the core's pad and supply admittance", body, control))
    v = printed(log, ["yrrfin", "yvrfin", "yrvdd", "yvvdd"])
    return np.array([[v["yrrfin"], v["yrvdd"]], [v["yvrfin"], v["yvvdd"]]])


# parameters

def pairs(z: complex) -> list[float]:
    return [float(z.real), float(z.imag)]


def as_part(z: complex, resistor: bool = False) -> dict[str, float]:
    w = 2 * math.pi * F0
    if resistor:
        # a resistor's own capacitance to the substrate goes across it, so that it stays r at DC
        y = 1 / z
        return {"r": 1 / y.real, "cp": max(y.imag, 0.0) / w}
    if z.imag > 1e-3 * abs(z):
        return {"r": z.real, "l": z.imag / w}
    if z.imag < -1e-3 * abs(z):
        return {"r": z.real, "c": -1 / (w * z.imag)}
    return {"r": z.real}


def characterise(workdir: Path) -> tuple[dict, float]:
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    subckts = read_subckts(netlist)
    cells = set(subckts)
    core = flatten(subckts, "core")
    decap = flatten(subckts, "decap")
    core_ports = subckts["core"].ports

    op, nf_transistor = operating_point(workdir, cells)

    # The extraction hangs each net's fingers on a shared node (g1_f, s_f, ...) behind that net's
    # resistance, so each device block takes the fingers with their gate and source (M1) or gate
    # and drain (M2) resistors; the cascode node's 0.3 ohm is left out of both.
    m1 = mos(core, "g1_f", "s_f")
    m2 = mos(core, "vg2_f", "d_f")
    m1_drain = {other_terminal(e, "s_f") for e in m1}
    if len(m1_drain) != 1 or m1_drain != {other_terminal(e, "d_f") for e in m2}:
        raise BenchError(f"M1's drain and M2's source are not one net: {m1_drain}")
    x = m1_drain.pop()

    def device_lines(devices, rename, ends):
        lines = [e.line([rename.get(n, n) for n in e.nodes], "x") for e in devices]
        for a, b in ends:
            r = find(core, lambda e: e.kind == "r" and set(e.nodes[:2]) == {a, b}, f"resistor between {a} and {b}")[0]
            lines.append(f"R{r.name.replace('.', '_')} {rename[a]} {rename[b]} {r.model}")
        return lines

    m1_bias = {t: voltage(op, n, core_ports) for t, n in (("g", "g1"), ("d", x), ("s", "s"))}
    m2_bias = {t: voltage(op, n, core_ports) for t, n in (("g", "vg2"), ("d", "d"), ("s", x))}
    m1_lines = device_lines(m1, {"g1": "g", "g1_f": "gi", x: "d", "s": "s", "s_f": "si"},
                            (("g1", "g1_f"), ("s", "s_f")))
    m2_lines = device_lines(m2, {"vg2": "g", "vg2_f": "gi", "d": "d", "d_f": "di", x: "s"},
                            (("vg2", "vg2_f"), ("d", "d_f")))
    temp_k = temp_c + model.KELVIN
    params: dict = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp_c": temp_c}
    for name, lines, bias in (("m1", m1_lines, m1_bias), ("m2", m2_lines, m2_bias)):
        y = device_y(workdir, name, lines, bias)
        cy = device_noise(workdir, f"{name}_noise", lines, bias, temp_k)
        params[name] = {"f_hz": F0, "y": [[pairs(v) for v in row] for row in y],
                        "cy": [[pairs(v) for v in row] for row in cy],
                        "bias_v": bias}
    # M1 in vgs and vds, M2 in its drain and source voltages (its gate is an AC ground)
    params["m1"]["series"] = power_series(workdir, "m1_dc", m1_lines, m1_bias, (("g", 0.05), ("d", 0.05)))
    params["m2"]["series"] = power_series(workdir, "m2_dc", m2_lines, m2_bias, (("d", 0.1), ("s", 0.05)))

    # the top's coils and estimated loads, the bond wire, and the core's and decap's passives
    top = read_subckts(TOP)["matchguard"]
    top_parts = {"-".join(e.nodes): e for e in flatten({"matchguard": top}, "matchguard") if len(e.nodes) == 2}
    wanted = {"lg": "rfin-g", "ls": "s-0", "ld": "vddc-d", "pad_load": "rfin-0", "out_load": "rfout-0"}
    parts: dict[str, tuple[str, bool]] = {}
    for name, key in wanted.items():
        if key not in top_parts:
            raise BenchError(f"no {name} ({key}) in the top level")
        e = top_parts[key]
        parts[name] = (f"{e.model} {e.params}", False)
    parts["bond_wire"] = ("bondwire", False)
    for name, model_name, a, b in (("cout", "cap_cmim", "d", "rfout"), ("rb", "rppd", "g1", "vg1")):
        e = two_terminal(core, model_name, a, b)
        parts[name] = (f"{e.model} {e.params}", model_name == "rppd")
    # Cdc is drawn as alike kit cells in parallel, at g_cdc behind a few mohm of strap
    cdc = find(core, lambda e: e.model.lower() == "cap_cmim" and set(e.nodes[:2]) == {"g1", "g_cdc"},
               "cap_cmim between g1 and g_cdc", many=True)
    sizes = {re.sub(r"\bm=\S+", "", e.params).strip() for e in cdc}
    if len(sizes) != 1:
        raise BenchError(f"Cdc's cells differ in size: {sorted(sizes)}")
    parts["cdc"] = (f"cap_cmim {sizes.pop()} m={len(cdc)}", False)
    decap_keys = []
    for k, e in enumerate(decap):
        if e.model.lower() not in ("cap_cmim", "rppd"):
            raise BenchError(f"decap: {e.name} ({e.model}) is not read by the model")
        decap_keys.append((f"decap{k}", e))
        parts[f"decap{k}"] = (f"{e.model} {e.params}", e.model.lower() == "rppd")
    include = [f".include {ROOT / 'circuit' / 'coil.sp'}", f".include {ROOT / 'benches' / 'parts' / 'bondwire.sp'}"]
    impedance = passives(workdir, parts, include, [f".param {w}" for w in top.params])

    params["parts"] = {name: as_part(impedance[name], parts[name][1]) for name in model.PARTS}
    params["decap"] = []
    for key, e in decap_keys:
        a, b = e.nodes[0], e.nodes[1]
        params["decap"].append({"a": a if a in ("vdd", "vddc", "0") else f"decap.{a}",
                                "b": b if b in ("vdd", "vddc", "0") else f"decap.{b}",
                                **as_part(impedance[key], parts[key][1])})

    forced = ["rfin", "g", "s", "d", "rfout", "vdd", "vddc", "iref"]
    params["pad"] = {"f_hz": F0, "y": [[pairs(v) for v in row]
                                       for row in pad_block(workdir, core_ports, op, forced)]}

    nodes = {"g": "g", "g1": "g1", "s": "s", x: "x", "xc": "x", "d": "d", "rfout": "rfout", "vddc": "vddc"}
    params["wiring"] = []
    for e in core:
        if e.kind != "c":
            continue
        a, b = (nodes.get(n, "0") for n in e.nodes[:2])
        if a != b:
            params["wiring"].append({"a": a, "b": b, "c": spice_number(e.model)})
    return params, nf_transistor


def main() -> int:
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            print(f"model bench: {key} is not set", file=sys.stderr)
            return 1
    workdir = Path(os.environ["SIGNOFF_DIR"])
    try:
        params, nf_transistor = characterise(workdir)
        (workdir / "params.json").write_text(json.dumps(params, indent=1))
        p = model.load_params(workdir / "params.json")
        figures = model.figures(p)
    except (BenchError, NetlistError, model.ModelError, OSError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        return 1
    figures["nf_transistor_db"] = nf_transistor
    figures["nf_error_db"] = abs(figures["nf_model_db"] - nf_transistor)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
