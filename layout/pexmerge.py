"""kpex's capacitance netlist of the whole core joined with its resistance netlist of the straps."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from matchguard import netlist  # noqa: E402

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# the strap ends: which device terminals move from a port net to a node of the strap network.
# ESD cells take pins (VDD PAD VSS); MOS lines are (d g s b).
ESD_PINS = {"diodevdd_4kv": ("vdd_esd", "rfin_esd", "vss_esd"),
            "diodevss_4kv": ("vdd_esd", "rfin_esd", "vss_esd")}
PORT_OF_END = {"vdd_esd": "vdd", "rfin_esd": "rfin", "vss_esd": "vss",
               "vdd_clamp": "vdd", "vss_clamp": "vss"}
CLAMP_GATE = "gc"
USAGE = "python3 layout/pexmerge.py CAP.spice STRAPS.spice SCHEMATIC.sp OUT.spice"


class MergeError(ValueError):
    pass


def logical_lines(text: str) -> list[str]:
    try:
        return netlist.logical_lines(text)
    except netlist.NetlistError as exc:
        raise MergeError(str(exc)) from exc


def subckt(lines: list[str], name: str) -> tuple[list[str], list[str]]:
    """Ports and body of subcircuit `name`."""
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            start = i
            break
    if start is None:
        raise MergeError(f"no .subckt {name}")
    body = []
    for line in lines[start + 1:]:
        if line.split()[0].lower() == ".ends":
            return lines[start].split()[2:], body
        body.append(line)
    raise MergeError(f".subckt {name} has no .ends")


def schematic_ports(path: Path, name: str) -> list[str]:
    ports = [w for w in subckt(logical_lines(path.read_text()), name)[0] if "=" not in w]
    if not ports:
        raise MergeError(f"{path}: .subckt {name} has no ports")
    return ports


def element(line: str) -> tuple[str, list[str], str, list[str]]:
    """Instance name, nodes, model and parameters of an X line (model is the last word before k=v)."""
    words = line.split()
    params = [w for w in words[1:] if "=" in w]
    rest = [w for w in words[1:] if "=" not in w]
    if len(rest) < 2:
        raise MergeError(f"cannot read element: {line}")
    return words[0], rest[:-1], rest[-1], params


def move_terminals(line: str) -> str:
    """Move ESD cell pins and the clamp device's drain and source onto their strap ends."""
    if line[0] not in "Xx":
        return line
    name, nodes, model, params = element(line)
    if model in ESD_PINS:
        if len(nodes) != 3:
            raise MergeError(f"{model} with {len(nodes)} pins: {line}")
        for i, end in enumerate(ESD_PINS[model]):
            if nodes[i] != PORT_OF_END[end]:
                raise MergeError(f"{name} pin {i} on {nodes[i]}, expected {PORT_OF_END[end]}")
            nodes[i] = end
    elif (model == "sg13_lv_nmos" and len(nodes) == 4 and nodes[1] == CLAMP_GATE
          and {nodes[0], nodes[2]} == {"vdd", "vss"}):
        drain, gate, source, bulk = nodes
        nodes = ["vdd_clamp" if n == "vdd" else "vss_clamp" if n == "vss" else n
                 for n in (drain, gate, source)] + [bulk]
    else:
        return line
    return " ".join([name] + nodes + [model] + params)


def mend_mos(line: str) -> str:
    """pre_layout=0: the extraction already counts the gate's wiring."""
    if line[0] not in "Xx":
        return line
    _, _, model, params = element(line)
    if model not in MOS:
        return line
    if any(p.lower().startswith("pre_layout=") for p in params):
        return re.sub(r"(?i)pre_layout=\S+", "pre_layout=0", line)
    return line + " pre_layout=0"


def reduce_to_ports(resistors: list[tuple[str, str, float]], ports: list[str]) -> list[tuple[str, str, float]]:
    """The resistor network seen from its ports alone (Kron reduction, exact for a network of
    resistors): G = Gpp - Gpi Gii^-1 Gip, one resistor for each pair with a conductance."""
    names = sorted({n for a, b, _ in resistors for n in (a, b)})
    index = {n: i for i, n in enumerate(names)}
    rows, cols, vals = [], [], []
    for a, b, r in resistors:
        if r <= 0:
            raise MergeError(f"strap resistor of {r} ohm between {a} and {b}")
        i, j, g = index[a], index[b], 1.0 / r
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        vals += [g, g, -g, -g]
    n = len(names)
    full = coo_matrix((vals, (rows, cols)), shape=(n, n)).tocsr()
    # islands that reach no port carry no current
    _, part = connected_components(full != 0, directed=False)
    live = {part[index[p]] for p in ports if p in index}
    keep = [i for i in range(n) if part[i] in live]
    outer = [index[p] for p in ports if p in index]
    inner = [i for i in keep if names[i] not in ports]
    gpp = full[outer][:, outer].toarray()
    if inner:
        gii = full[inner][:, inner].tocsc()
        gip = full[inner][:, outer].toarray()
        gpp = gpp - full[outer][:, inner] @ splu(gii).solve(gip)
    out = []
    present = [p for p in ports if p in index]
    for a in range(len(present)):
        for b in range(a + 1, len(present)):
            g = -gpp[a, b]
            if g > 1e-9 * np.abs(gpp).max():
                out.append((present[a], present[b], 1.0 / g))
    return out


def merge_parallel(lines: list[str]) -> list[str]:
    """kpex writes a MOS a finger: fingers with the same nets and sizes become one instance with m,
    which simulates the same and loads the matrix once, not once a finger."""
    groups: dict[tuple, list[str]] = {}
    order: list[tuple] = []
    out: list[str | tuple] = []
    for line in lines:
        if line[0] not in "Xx":
            out.append(line)
            continue
        name, nodes, model, params = element(line)
        if model not in MOS or any(p.lower().startswith("m=") for p in params):
            out.append(line)
            continue
        key = (tuple(nodes), model, tuple(params))
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(name)
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        nodes, model, params = item
        names = groups[item]
        count = [f"m={len(names)}"] if len(names) > 1 else []
        merged.append(" ".join([names[0], *nodes, model, *params, *count]))
    return merged


def strap_network(lines: list[str], top_ports: list[str]) -> list[str]:
    """The strap view's resistors, reduced to a resistor between each pair of strap ends."""
    names = [line.split()[1] for line in lines if line.lower().startswith(".subckt ")]
    if len(names) != 1:
        raise MergeError(f"strap view holds {len(names)} subcircuits, not one")
    ports, body = subckt(lines, names[0])
    known = set(PORT_OF_END) | set(top_ports)
    stray = [p for p in ports if p not in known]
    if stray:
        raise MergeError(f"strap view has ports that name no strap end: {stray}")
    resistors = []
    for line in body:
        words = line.split()
        if words[0][0] not in "Rr" or len(words) != 4:
            raise MergeError(f"strap view holds more than resistors: {line}")
        try:
            resistors.append((words[1], words[2], float(words[3])))
        except ValueError:
            raise MergeError(f"cannot read resistor: {line}") from None
    reduced = reduce_to_ports(resistors, ports)
    if not reduced:
        raise MergeError("strap view has no resistor")
    return [f"Rstrap_{a}_{b} {a} {b} {r:.6g}" for a, b, r in reduced]


def merge(cap_text: str, strap_text: str, ports: list[str], cell: str = "core") -> str:
    """The core's capacitance netlist with the straps' resistor network added.

    Every strap end carries its own label in the strap view, and kpex gives a resistor network
    between them. The device terminals that sit on a strap end are moved from the port net to that
    end, so the pad, vdd and vss nets carry the straps' resistance.
    """
    cap = logical_lines(cap_text)
    cap_ports, body = subckt(cap, cell)
    if sorted(cap_ports) != sorted(ports):
        raise MergeError(f"ports differ: extracted {sorted(cap_ports)}, schematic {sorted(ports)}")
    network = strap_network(logical_lines(strap_text), ports)
    ends = {n for line in network for n in line.split()[1:3] if n in PORT_OF_END}
    moved = merge_parallel([mend_mos(move_terminals(line)) for line in body])
    used = {n for line in moved if line[0] in "Xx" for n in element(line)[1]}
    missing = sorted((used & set(PORT_OF_END)) - ends)
    if missing:
        raise MergeError(f"device terminals on strap ends that the strap view lacks: {missing}")
    out = ["* core: kpex capacitance of the whole cell with kpex resistance of the straps",
           "* generated by layout/pexmerge.py from build/extract; do not edit",
           f".subckt {cell} " + " ".join(ports)]
    out += moved + network + [f".ends {cell}"]
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    if len(argv) != 5:
        print(USAGE, file=sys.stderr)
        return 2
    cap, straps, schematic, target = map(Path, argv[1:])
    text = merge(cap.read_text(), straps.read_text(), schematic_ports(schematic, "core"))
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
