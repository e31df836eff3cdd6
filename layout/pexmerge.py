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
# D_T and D_B take the pad bar at their own labels, so the bar between them is counted.
ESD_PINS = {"diodevdd_4kv": ("vdd_esd", "rfin_dt", "vss_esd"),
            "diodevss_4kv": ("vdd_esd", "rfin_db", "vss_esd")}
PORT_OF_END = {"vdd_esd": "vdd", "rfin_dt": "rfin", "rfin_db": "rfin", "vss_esd": "vss",
               "vdd_clamp": "vdd", "vss_clamp": "vss"}
# the input view's ends: ports of core, the cascode node and Cdc's end of the g strap
INPUT_ENDS = ("g1", "s", "d", "vg2", "g", "xc", "g_cdc")
# One instance with m gets one draw of the kit's dl for all its fingers. The replica keeps one
# instance a finger; M1's fingers go four to an instance, as many as the replica has, which
# overstates the mirror's spread against 120 draws by about 5% (sigma^2 (1/4 + 1/30) against
# sigma^2 (1/4 + 1/120)) and runs the benches five times faster than one instance a finger.
UNMERGED_GATES = ("vg1",)
GROUP_LIMIT = {"g1_f": 4}
CLAMP_GATE = "gc"
USAGE = "python3 layout/pexmerge.py CAP.spice STRAPS.spice INPUT.spice SCHEMATIC.sp OUT.spice"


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
    out: list[str | tuple] = []
    for line in lines:
        if line[0] not in "Xx":
            out.append(line)
            continue
        name, nodes, model, params = element(line)
        if model not in MOS or nodes[1] in UNMERGED_GATES or any(p.lower().startswith("m=") for p in params):
            out.append(line)
            continue
        key = (tuple(nodes), model, tuple(params), 0)
        while key in groups and len(groups[key]) >= GROUP_LIMIT.get(nodes[1], len(lines)):
            key = key[:3] + (key[3] + 1,)
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(name)
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        nodes, model, params, _ = item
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


def lump(resistors: list[tuple[str, str, float]], terminals: set[str],
         ends: tuple[str, ...]) -> tuple[list[tuple[str, str, float]], dict[str, str]]:
    """Each end's network as one resistor from the end to a node that all its device terminals
    share: the mean drop from the end to the terminals per ampere when every terminal draws an
    equal share (the power-equivalent resistance of an evenly loaded network, R/3 for a line fed
    at one end). A network between two ends and no terminal is reduced to one resistor."""
    names = sorted({n for a, b, _ in resistors for n in (a, b)} | terminals)
    index = {n: i for i, n in enumerate(names)}
    rows, cols, vals = [], [], []
    for a, b, r in resistors:
        if r <= 0:
            raise MergeError(f"resistor of {r} ohm between {a} and {b}")
        i, j, g = index[a], index[b], 1.0 / r
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        vals += [g, g, -g, -g]
    full = coo_matrix((vals, (rows, cols)), shape=(len(names), len(names))).tocsr()
    _, part = connected_components(full != 0, directed=False)
    out, shared = [], {}
    for component in sorted({part[index[e]] for e in ends if e in index}):
        members = [i for i in range(len(names)) if part[i] == component]
        own_ends = [names[i] for i in members if names[i] in ends]
        own_terminals = [names[i] for i in members if names[i] in terminals]
        if len(own_ends) == 2 and not own_terminals:
            out += reduce_to_ports([r for r in resistors if part[index[r[0]]] == component], own_ends)
            continue
        if len(own_ends) != 1 or not own_terminals:
            raise MergeError(f"input view: a network joins ends {own_ends} and {len(own_terminals)} terminals")
        end = own_ends[0]
        inner = [i for i in members if names[i] != end]
        current = np.zeros(len(inner))
        position = {i: k for k, i in enumerate(inner)}
        for n in own_terminals:
            current[position[index[n]]] -= 1.0 / len(own_terminals)
        volts = splu(full[inner][:, inner].tocsc()).solve(current)
        drop = -np.mean([volts[position[index[n]]] for n in own_terminals])
        out.append((end, f"{end}_f", float(drop)))
        shared.update({n: f"{end}_f" for n in own_terminals})
    stray = sorted(terminals - set(shared))
    if stray:
        raise MergeError(f"input view terminals on no end's network: {stray[:5]}")
    return out, shared


def input_network(text: str) -> tuple[list[str], list[str]]:
    """The input view's MOS lines and resistors, its inner nodes renamed (kpex writes them with
    '$', '|' and '.'), the substrate on vss."""
    lines = logical_lines(text)
    names = [line.split()[1] for line in lines if line.lower().startswith(".subckt ")]
    if len(names) != 1:
        raise MergeError(f"input view holds {len(names)} subcircuits, not one")
    ports, body = subckt(lines, names[0])
    missing = [end for end in INPUT_ENDS if end not in ports]
    if missing:
        raise MergeError(f"input view lacks the ends {missing}")
    devices, resistors = [], []
    for line in body:
        words = line.split()
        if words[0][0] in "Rr" and len(words) == 4:
            try:
                resistors.append((words[1], words[2], float(words[3])))
            except ValueError:
                raise MergeError(f"cannot read resistor: {line}") from None
        elif words[0][0] in "Xx" and element(line)[2] in MOS:
            devices.append(element(line))
        else:
            raise MergeError(f"input view holds more than MOS and resistors: {line}")
    if not devices:
        raise MergeError("input view has no MOS")
    terminals = {n for _, nodes, _, _ in devices for n in nodes[:3]}
    network, shared = lump(resistors, terminals, INPUT_ENDS)
    mos = [" ".join([name, *[shared[n] for n in nodes[:3]], "vss", model, *params])
           for name, nodes, model, params in devices]
    mos = [re.sub(r"^X\$", "Xin", line) for line in mos]
    res = [f"Rin_{a}_{b} {a} {b} {r:.6g}" for a, b, r in network]
    return mos, res


def replace_input_pair(body: list[str], mos: list[str]) -> list[str]:
    """The capacitance netlist without M1's and M2's fingers, its cascode net renamed xc and Cdc's
    g end moved to g_cdc; the fingers removed must be as many as the input view holds."""
    pair, kept = [], []
    for line in body:
        if line[0] in "Xx":
            _, nodes, model, _ = element(line)
            if model in MOS and (nodes[1] == "g1" or (nodes[1] == "vg2" and "d" in (nodes[0], nodes[2]))):
                pair.append(nodes)
                continue
        kept.append(line)
    if len(pair) != len(mos):
        raise MergeError(f"input pair: {len(pair)} fingers in the capacitance netlist, {len(mos)} in the input view")
    inner = {n for nodes in pair for n in (nodes[0], nodes[2])} - {"s", "d"}
    if len(inner) != 1:
        raise MergeError(f"input pair: cascode node not found (nets {sorted(inner)})")
    cascode = inner.pop()
    out = []
    for line in kept:
        words = line.split()
        if line[0] in "XxCcRr":
            words = [("xc" if w == cascode else w) for w in words]
            if line[0] in "Xx" and words[-1 - sum("=" in w for w in words)] == "cap_cmim" \
                    and set(words[1:3]) == {"g1", "g"}:
                words = [("g_cdc" if w == "g" else w) for w in words]
        out.append(" ".join(words))
    return out


def merge(cap_text: str, strap_text: str, ports: list[str], input_text: str | None = None, cell: str = "core") -> str:
    """The core's capacitance netlist with the straps' resistor network added, and the input pair
    taken from the input view.

    Every strap end carries its own label in the strap view, and kpex gives a resistor network
    between them. The device terminals that sit on a strap end are moved from the port net to that
    end, so the pad, vdd and vss nets carry the straps' resistance. The input view holds M1 and M2
    with their gate, source and drain wiring, and its fingers replace theirs, behind each net's
    power-equivalent resistance (lump); the capacitance of those nets stays at their ends.
    """
    cap = logical_lines(cap_text)
    cap_ports, body = subckt(cap, cell)
    if sorted(cap_ports) != sorted(ports):
        raise MergeError(f"ports differ: extracted {sorted(cap_ports)}, schematic {sorted(ports)}")
    pair, pair_resistors = [], []
    if input_text is not None:
        pair, pair_resistors = input_network(input_text)
        body = replace_input_pair(body, pair) + pair
    network = strap_network(logical_lines(strap_text), ports)
    ends = {n for line in network for n in line.split()[1:3] if n in PORT_OF_END}
    moved = merge_parallel([mend_mos(move_terminals(line)) for line in body])
    used = {n for line in moved if line[0] in "Xx" for n in element(line)[1]}
    missing = sorted((used & set(PORT_OF_END)) - ends)
    if missing:
        raise MergeError(f"device terminals on strap ends that the strap view lacks: {missing}")
    out = ["* core: kpex capacitance of the whole cell with kpex resistance of the straps",
           "* with kpex resistance of the input pair's wiring",
           "* generated by layout/pexmerge.py from build/extract; do not edit",
           f".subckt {cell} " + " ".join(ports)]
    out += moved + network + pair_resistors + [f".ends {cell}"]
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    if len(argv) != 6:
        print(USAGE, file=sys.stderr)
        return 2
    cap, straps, inputs, schematic, target = map(Path, argv[1:])
    text = merge(cap.read_text(), straps.read_text(), schematic_ports(schematic, "core"), inputs.read_text())
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
