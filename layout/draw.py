"""Drawing primitives, the kit's device cells and the device routines shared by the core's blocks."""
import math
import os

import gdstk

from kit_gds import kit_cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
ESD_GDS = PDK + "/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
OUT = os.path.join(ROOT, "build", "gds", "core.gds")
OUT_STRAPS = os.path.join(ROOT, "build", "gds", "core_straps.gds")
OUT_INPUT = os.path.join(ROOT, "build", "gds", "core_input.gds")

# devices of circuit/core.sp: MOS as finger width (um), fingers and l if not 0.13 um; rppd and
# cap_cmim as w, l (um). MB and MBF are the bias cell's MP and MF.
DEVICES = {
    "DT": {"cell": "diodevdd_4kv", "count": 5},
    "DB": {"cell": "diodevss_4kv", "count": 3},
    # short fingers, contacted at both ends, for a low gate resistance
    "M1": {"type": "nmos", "wf": 1.83, "ng": 120},
    "M2": {"type": "nmos", "wf": 2.5, "ng": 64},
    "MR1": {"type": "nmos", "wf": 1.83, "ng": 4},
    "MR2": {"type": "nmos", "wf": 2.5, "ng": 2},
    "MB": {"type": "pmos", "wf": 7.0, "ng": 2},
    "MBF": {"type": "nmos", "wf": 5.0, "ng": 2},
    "MC": {"type": "nmos", "wf": 5.0, "ng": 480, "group": 15},
    "MP": {"type": "pmos", "wf": 5.0, "ng": 24},
    "MN": {"type": "nmos", "wf": 0.5, "ng": 1, "l": 2.0},
    "MP1": {"type": "pmos", "wf": 4.0, "ng": 8},
    "MN1": {"type": "nmos", "wf": 0.5, "ng": 1, "l": 2.0},
    "MP2": {"type": "pmos", "wf": 2.0, "ng": 1},
    "MN2": {"type": "nmos", "wf": 3.0, "ng": 2},
    "MRF": {"type": "nmos", "wf": 4.0, "ng": 5},
    "MP3": {"type": "pmos", "wf": 2.0, "ng": 1},
    "MN3": {"type": "nmos", "wf": 0.5, "ng": 1, "l": 4.0},
    "MK2": {"type": "nmos", "wf": 4.0, "ng": 1},
    "MD1": {"type": "nmos", "wf": 0.5, "ng": 1, "l": 4.0},
    "MD2": {"type": "nmos", "wf": 0.5, "ng": 1, "l": 4.0},
    "MK": {"type": "nmos", "wf": 5.0, "ng": 4},
    "MR": {"type": "nmos", "wf": 5.0, "ng": 4},
    "MT": {"type": "pmos", "wf": 0.5, "ng": 1, "l": 10.0},
    "MPR": {"type": "pmos", "wf": 0.5, "ng": 1, "l": 5.0},
    "MNR": {"type": "nmos", "wf": 0.5, "ng": 1, "l": 20.0},
    "MPF": {"type": "pmos", "wf": 0.5, "ng": 1, "l": 2.0},
    "MS": {"type": "nmos", "wf": 4.0, "ng": 2},
    "Cdc": {"type": "cmim", "w": 59.5, "l": 59.5, "count": 2},
    "Cout": {"type": "cmim", "w": 12.0, "l": 12.0},
    "Cg2": {"type": "cmim", "w": 40.0, "l": 40.0},
    "Cf": {"type": "cmim", "w": 20.0, "l": 20.0},
    "C1": {"type": "cmim", "w": 13.0, "l": 13.0},
    "C2": {"type": "cmim", "w": 57.0, "l": 57.0},
    "CF": {"type": "cmim", "w": 13.0, "l": 13.0},
    "RB": {"type": "rppd", "w": 0.5, "l": 17.0},
    "Rpd": {"type": "rppd", "w": 0.5, "l": 40.0},
    "Rv1": {"type": "rppd", "w": 0.5, "l": 10.0},
    "Rs1": {"type": "rppd", "w": 30.0, "l": 0.5},
    "Rp": {"type": "rppd", "w": 0.5, "l": 19.0},
    # bent in four legs: l is one leg's length, as in the netlist
    "R1": {"type": "rppd", "w": 0.5, "l": 60.0, "b": 3},
    "R3": {"type": "rppd", "w": 0.5, "l": 48.0, "b": 3},
    "RF": {"type": "rppd", "w": 0.5, "l": 96.0, "b": 3},
    "RT": {"type": "rppd", "w": 0.5, "l": 30.0, "b": 5},
}

L_GATE = 0.13
PITCH = 0.51

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
# via size, space in arrays, enclosure by the lower and by the upper metal
VIA_RULE = {
    1: (0.19, 0.29, 0.05, 0.05),
    2: (0.19, 0.29, 0.05, 0.05),
    3: (0.19, 0.29, 0.05, 0.05),
    4: (0.19, 0.29, 0.05, 0.05),
    5: (0.42, 0.42, 0.1, 0.42),
    6: (0.9, 1.06, 0.5, 0.5),
}
LABEL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126, 7: 134}

top = gdstk.Cell("core")
library = gdstk.Library("core", unit=1e-6, precision=1e-9)
library.add(top)
# Two views for kpex's resistance mode (layout/extract.py), each with a label at every end: the
# esd path's straps alone, and the input pair with its gate, source and drain wiring.
straps = gdstk.Cell("core_straps")
strap_library = gdstk.Library("core_straps", unit=1e-6, precision=1e-9)
strap_library.add(straps)
inputs = gdstk.Cell("core_input")
input_library = gdstk.Library("core_input", unit=1e-6, precision=1e-9)
input_library.add(inputs)
capture = []


def add(shape):
    top.add(shape)
    for view in capture:
        view.add(shape.copy())


class view:
    """shapes drawn inside also go to the view cell"""

    def __init__(self, cell):
        self.cell = cell

    def __enter__(self):
        capture.append(self.cell)

    def __exit__(self, *error):
        capture.remove(self.cell)


def strap_view():
    return view(straps)


def input_view():
    return view(inputs)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def metal(level, box):
    rect(METAL[level], *box)


def vias(level, box):
    """fill box (the overlap of both metals) with an array of cut level"""
    size, space, lower, upper = VIA_RULE[level]
    margin = max(lower, upper)
    x0, y0, x1, y1 = box
    pitch = size + space
    nx = int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1
    ny = int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for via{level} in {box}")
    # an array of three rows or columns or fewer keeps the plain spacing
    if nx <= 3 or ny <= 3:
        space = {1: 0.22, 2: 0.22, 3: 0.22, 4: 0.22}.get(level, space)
        pitch = size + space
        nx = int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1
        ny = int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1
        if nx > 3 and ny > 3:
            nx, ny = (3, ny) if nx < ny else (nx, 3)
    sx = snap(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2)
    sy = snap(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2)
    layer, datatype = VIA[level]
    for i in range(nx):
        for j in range(ny):
            x, y = round(sx + i * pitch, 3), round(sy + j * pitch, 3)
            add(gdstk.rectangle((x, y), (round(x + size, 3), round(y + size, 3)), layer=layer, datatype=datatype))
    return nx * ny


def stack(box, low, high):
    """metal on every level from low to high over box, full via arrays between; returns via counts"""
    counts = {}
    for level in range(low, high + 1):
        metal(level, box)
    for level in range(low, high):
        counts[level] = vias(level, box)
    return counts


def label(level, text, box, cell=top):
    x0, y0, x1, y1 = box
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=LABEL[level], datatype=2))
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LABEL[level], texttype=25))


def fixed_cells(names):
    cells = {c.name: c for c in gdstk.read_gds(ESD_GDS).cells if c.name in names}
    return cells


def place(cell, x, y, rotation=0.0, x_reflection=False):
    """a reference in core, and in the input view while it captures"""
    targets = [(library, top)] + ([(input_library, inputs)] if inputs in capture else [])
    for lib, parent in targets:
        if cell not in lib.cells:
            lib.add(cell)
        parent.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))


# device cells

requests = []
MOS_CELLS = {}


def mos_request(name, kind, wf, ng, length):
    cell = f"{name}_{kind}"
    requests.append([cell, kind, {"model": f"sg13_lv_{kind}", "w": f"{wf * ng:.4g}u", "l": f"{length:.4g}u", "ng": str(ng)}])
    MOS_CELLS[name] = cell


for name, device in DEVICES.items():
    if device.get("type") in ("nmos", "pmos"):
        ng = device.get("group", device["ng"])
        mos_request(name, device["type"], device["wf"], ng, device.get("l", L_GATE))
    elif device.get("type") == "cmim":
        requests.append([name + "_cmim", "cmim", {"w": f"{device['w']:.4g}u", "l": f"{device['l']:.4g}u"}])
    elif device.get("type") == "rppd":
        requests.append([name + "_rppd", "rppd", {"w": f"{device['w']:.4g}u", "l": f"{device['l']:.4g}u", "b": str(device.get("b", 0))}])
requests.append(["tap_unit", "ptap1", {"w": "1u", "l": "5u"}])
requests.append(["ntap_unit", "ntap1", {"w": "1u", "l": "5u"}])

CELLS = kit_cells(requests)
CELLS.update(fixed_cells({"diodevdd_4kv", "diodevss_4kv"}))
for cell in CELLS.values():
    # the kit's pin shapes and texts inside a device are not ports of core
    cell.remove(*cell.labels)
    cell.remove(*[p for p in cell.polygons if p.datatype == 2])


def mos(name, x, y, gate_pads=("left", "right"), drain_bus=1.2, source_bus=1.2, mirror=False, cell=None, pad_top=1.2):
    """a kit MOS at (x, y) with its fingers joined: gate bar with a contact on every finger on the
    top side (Metal1), sources down to a Metal1 bus, drains through Via1 up to a Metal2 bus above
    the gate bar. mirror flips it about its own x axis (gate and drain bus below)."""
    device = DEVICES[name]
    wf, ng = device["wf"], device.get("group", device["ng"])
    length = device.get("l", L_GATE)
    pitch = length + PITCH - L_GATE
    width = 0.3 + pitch * ng
    sign = -1 if mirror else 1

    def box(x0, y0, x1, y1):
        ya, yb = y + sign * y0, y + sign * y1
        return (x + x0, min(ya, yb), x + x1, max(ya, yb))

    place(CELLS[cell or MOS_CELLS[name]], x, y, x_reflection=mirror)

    # gate bar, a contact over every finger
    first, last = 0.34, 0.34 + pitch * (ng - 1) + length
    rect(GATPOLY, *box(first - 0.1, wf + 0.12, last + 0.1, wf + 0.46))
    for j in range(ng):
        xc = 0.405 + pitch * j
        rect(CONT, *box(xc - 0.08, wf + 0.23, xc + 0.08, wf + 0.39))
    rect(METAL[1], *box(first - 0.1, wf + 0.18, last + 0.1, wf + 0.44))
    pads = {}
    if "left" in gate_pads:
        pads["left"] = box(-1.3, wf + 0.18, first - 0.1 + 0.01, wf + pad_top)
    if "right" in gate_pads:
        pads["right"] = box(last + 0.1 - 0.01, wf + 0.18, width + 1.3, wf + pad_top)
    for pad in pads.values():
        rect(METAL[1], *pad)

    # sources down, drains up
    s_bus = box(0, -0.6 - source_bus, width, -0.6)
    d_bus = box(0, wf + 0.8, width, wf + 0.8 + drain_bus)
    metal(1, s_bus)
    metal(2, d_bus)
    drain_vias = 0
    for i in range(ng + 1):
        xc = 0.15 + pitch * i
        if i % 2 == 0:
            rect(METAL[1], *box(xc - 0.08, -0.6, xc + 0.08, 0.05))
        else:
            strip = box(xc - 0.13, 0.05, xc + 0.13, wf - 0.05)
            rect(METAL[1], *strip)
            rect(METAL[2], *box(xc - 0.15, 0.05, xc + 0.15, wf + 0.8))
            drain_vias += vias(1, strip)
    return {"g": pads, "s": s_bus, "d": d_bus, "width": width, "wf": wf, "ng": ng, "drain_vias": drain_vias}


def rf_mos(name, x, y, source_bus=1.4, drain_bus=1.4, cell=None, upper=True, both_ends=True):
    """a kit MOS at (x, y) drawn for a low gate resistance and little gate wiring capacitance:
    poly bars with a contact on every finger at both ends (or the upper end alone), a stack of
    vias beside every second finger up to a Metal5 plate over the device (upper=False stops at
    Metal3 islands). Sources go down on Metal2 from the lower half of their strips, drains up
    from the upper half, so the two never run side by side, and the buses keep 1.2 um from the
    gate's islands."""
    device = DEVICES[name]
    wf, ng = device["wf"], device["ng"]
    length = device.get("l", L_GATE)
    pitch = length + PITCH - L_GATE
    width = 0.3 + pitch * ng
    place(CELLS[cell or MOS_CELLS[name]], x, y)

    def box(x0, y0, x1, y1):
        return (x + x0, y + y0, x + x1, y + y1)

    # gate bars
    first, last = 0.34, 0.34 + pitch * (ng - 1) + length
    ends = ((-0.46, -0.12, -0.39), (wf + 0.12, wf + 0.46, wf + 0.23))[0 if both_ends else 1:]
    for y0, y1, yc in ends:
        rect(GATPOLY, *box(first - 0.1, y0, last + 0.1, y1))
        for j in range(ng):
            xc = 0.405 + pitch * j
            rect(CONT, *box(xc - 0.08, yc, xc + 0.08, yc + 0.16))
    low_bar, high_bar = (-0.48, -0.18), (wf + 0.18, wf + 0.48)
    for y0, y1 in (low_bar, high_bar)[0 if both_ends else 1:]:
        rect(METAL[1], *box(first - 0.1, y0, last + 0.1, y1))

    # sources down, drains up, gate vias between them
    gap = 1.9
    s_bus = box(0, -gap - source_bus, width, -gap)
    d_bus = box(0, wf + gap, width, wf + gap + drain_bus)
    metal(2, s_bus)
    metal(2, d_bus)
    low_island, high_island = (-0.73, -0.18), (wf + 0.18, wf + 0.73)
    half = wf / 2
    gate_vias, strip_vias = 0, 0
    for i in range(ng + 1):
        xc = 0.15 + pitch * i
        rect(METAL[1], *box(xc - 0.105, 0.05, xc + 0.105, wf - 0.05))
        if i % 2 == 0:
            strip_vias = vias(1, box(xc - 0.105, 0.05, xc + 0.105, half - 0.02))
            rect(METAL[2], *box(xc - 0.14, -gap, xc + 0.14, half - 0.02))
            bar, island = high_bar, high_island
        else:
            vias(1, box(xc - 0.105, half + 0.02, xc + 0.105, wf - 0.05))
            rect(METAL[2], *box(xc - 0.14, half + 0.02, xc + 0.14, wf + gap))
            bar, island = low_bar, low_island
        if 0 < i < ng and (both_ends or bar == high_bar):
            island_box = box(xc - 0.14, island[0], xc + 0.14, island[1])
            rect(METAL[2], *island_box)
            gate_vias += vias(1, box(xc - 0.14, bar[0], xc + 0.14, bar[1]))
            metal(3, island_box)
            vias(2, island_box)
            if upper:
                metal(4, island_box)
                vias(3, island_box)
                vias(4, island_box)

    plate = box(0, low_island[0] if both_ends else half, width, high_island[1])
    if upper:
        metal(5, plate)
    return {"s": s_bus, "d": d_bus, "plate": plate, "width": width, "wf": wf, "ng": ng,
            "gate_vias": gate_vias, "strip_vias": strip_vias}


def taps(x, y, length, horizontal=False, cell="tap_unit"):
    """a line of 1 x 5 um kit taps with one Metal1 strap over them; returns the line's box"""
    n = max(1, int(round(length / 5.0)))
    for k in range(n):
        if horizontal:
            place(CELLS[cell], x + 5.0 * (k + 1), y, rotation=math.pi / 2)
        else:
            place(CELLS[cell], x, y + 5.0 * k)
    if horizontal:
        line = (x + 0.1, y, x + 5.0 * n - 0.1, y + 1.0)
        metal(1, (line[0], line[1] + 0.08, line[2], line[3] - 0.08))
    else:
        line = (x, y + 0.1, x + 1.0, y + 5.0 * n - 0.1)
        metal(1, (line[0] + 0.08, line[1] + 0.06, line[2] - 0.08, line[3] - 0.06))
    return line



def resistor(name, x, y, horizontal=False):
    """a kit rppd with its body from (x, y) up (or right); returns both Metal1 terminals, low end
    first. A bent one (odd b) has both ends at the bottom, the low end on the left."""
    device = DEVICES[name]
    length, w, bends = device["l"], device["w"], device.get("b", 0)
    cell = CELLS[name + "_rppd"]
    if horizontal:
        place(cell, x + length, y, rotation=math.pi / 2)
        return (x - 0.43, y + 0.02, x - 0.13, y + w - 0.02), (x + length + 0.13, y + 0.02, x + length + 0.43, y + w - 0.02)
    place(cell, x, y)
    low = (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13)
    if bends:
        leg = bends * (w + 0.18)
        return low, (x + leg + 0.02, y - 0.45, x + leg + w - 0.02, y - 0.15)
    return low, (x + 0.02, y + length + 0.13, x + w - 0.02, y + length + 0.43)


def capacitor(name, x, y):
    """a kit cap_cmim at (x, y); returns the top plate (TopMetal1) and the bottom plate (Metal5).
    Metal5 added to the bottom plate stays in its 0.6 um margin: Metal5 drawn over the MIM
    itself splits the plate in the hierarchical LVS that kpex runs, which then drops the device."""
    device = DEVICES[name]
    place(CELLS[name + "_cmim"], x, y)
    w, l = device["w"], device["l"]
    return (x + 0.55, y + 0.55, x + w - 0.55, y + l - 0.55), (x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)


def grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)

