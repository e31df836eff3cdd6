import json
import math
import os
import shutil
import subprocess
import sys
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
ESD_GDS = PDK + "/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
OUT = os.path.join(ROOT, "build", "gds", "core.gds")
OUT_STRAPS = os.path.join(ROOT, "build", "gds", "core_straps.gds")

# devices of circuit/core.sp: MOS as finger width (um), fingers and l if not 0.13 um; rppd and
# cap_cmim as w, l (um). MB is the bias cell's MP.
DEVICES = {
    "DT": {"cell": "diodevdd_4kv", "count": 5},
    "DB": {"cell": "diodevss_4kv", "count": 2},
    "M1": {"type": "nmos", "wf": 3.66, "ng": 60},
    "M2": {"type": "nmos", "wf": 5.0, "ng": 32},
    "MR1": {"type": "nmos", "wf": 3.66, "ng": 2},
    "MR2": {"type": "nmos", "wf": 5.0, "ng": 1},
    "MB": {"type": "pmos", "wf": 7.0, "ng": 2},
    "MC": {"type": "nmos", "wf": 5.0, "ng": 480, "group": 15},
    "MP": {"type": "pmos", "wf": 5.0, "ng": 12},
    "MN": {"type": "nmos", "wf": 5.0, "ng": 2},
    "MK": {"type": "nmos", "wf": 5.0, "ng": 4},
    "MR": {"type": "nmos", "wf": 5.0, "ng": 4},
    "MT": {"type": "pmos", "wf": 0.5, "ng": 1, "l": 10.0},
    "MPR": {"type": "pmos", "wf": 0.5, "ng": 1, "l": 5.0},
    "MNR": {"type": "nmos", "wf": 0.5, "ng": 1, "l": 20.0},
    "MPF": {"type": "pmos", "wf": 0.5, "ng": 1, "l": 0.5},
    "MS": {"type": "nmos", "wf": 2.0, "ng": 1},
    "Cdc": {"type": "cmim", "w": 34.5, "l": 34.5},
    "Cout": {"type": "cmim", "w": 11.8, "l": 11.8},
    "Cg2": {"type": "cmim", "w": 40.0, "l": 40.0},
    "Cf": {"type": "cmim", "w": 20.0, "l": 20.0},
    "C1": {"type": "cmim", "w": 13.0, "l": 13.0},
    "C2": {"type": "cmim", "w": 57.0, "l": 57.0},
    "CF": {"type": "cmim", "w": 18.0, "l": 18.0},
    "RB": {"type": "rppd", "w": 0.5, "l": 40.0},
    "Rv1": {"type": "rppd", "w": 0.5, "l": 10.0},
    "Rs1": {"type": "rppd", "w": 30.0, "l": 0.5},
    "Rp": {"type": "rppd", "w": 0.5, "l": 19.0},
    # bent in four legs: l is one leg's length, as in the netlist
    "R1": {"type": "rppd", "w": 0.5, "l": 60.0, "b": 3},
    "R3": {"type": "rppd", "w": 0.5, "l": 48.0, "b": 3},
    "RF": {"type": "rppd", "w": 0.5, "l": 48.0, "b": 3},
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
# the strap view: the esd path's straps alone, with a label at every strap end, for kpex's
# resistance mode (layout/extract.py)
straps = gdstk.Cell("core_straps")
strap_library = gdstk.Library("core_straps", unit=1e-6, precision=1e-9)
strap_library.add(straps)
capture = [False]


def add(shape):
    top.add(shape)
    if capture[0]:
        straps.add(shape.copy())


class strap_view:
    def __enter__(self):
        capture[0] = True

    def __exit__(self, *error):
        capture[0] = False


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


def kit_cells(requests):
    """the kit's PCells, made under a python that has klayout"""
    python = sys.executable
    try:
        import pya  # noqa: F401
    except ImportError:
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    work = tempfile.mkdtemp()
    try:
        with open(os.path.join(work, "requests.json"), "w") as handle:
            json.dump(requests, handle)
        gds = os.path.join(work, "kit.gds")
        # the kit's PCell library writes and deletes a module in the temporary folder as it loads,
        # under a fixed name, so two builds at once (signoff's faults) break each other: give
        # each build its own
        subprocess.run([python, os.path.join(ROOT, "layout", "kit_cells.py"), handle.name, gds], check=True,
                       env=dict(os.environ, TMPDIR=work))
        cells = {c.name: c for c in gdstk.read_gds(gds).cells}
    finally:
        shutil.rmtree(work)
    return cells


def fixed_cells(names):
    cells = {c.name: c for c in gdstk.read_gds(ESD_GDS).cells if c.name in names}
    return cells


def place(cell, x, y, rotation=0.0, x_reflection=False):
    if cell not in library.cells:
        library.add(cell)
    top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))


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


def dummy_poly(x, y, wf):
    """a dummy gate beside a row, 0.07 um off its active edge"""
    rect(GATPOLY, x, y - 0.18, x + L_GATE, y + wf + 0.18)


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


# M1 alone, wired as in the core, for comparing kpex's gate capacitance with Magic's
# (layout/m1_compare.py); its bulk is a line of taps under the source bus
if "--m1" in sys.argv:
    top.name = "m1"
    alone = mos("M1", 0.0, 0.0, gate_pads=("right",), drain_bus=1.5, source_bus=1.5)
    bulk = taps(0.0, alone["s"][1] - 3.0, alone["width"], horizontal=True)
    label(1, "g1", alone["g"]["right"])
    label(1, "s", alone["s"])
    label(2, "d", alone["d"])
    label(1, "vss", bulk)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    library.write_gds(os.path.join(os.path.dirname(OUT), "m1.gds"))
    sys.exit(0)


# esd column at the pad edge: D_B at the bottom, D_T above
CELL_H, GAP = 37.05, 2.0
XD = 2.5
PAD_PIN = {"diodevdd_4kv": (-2.3, 7.735, 1.305, 29.295), "diodevss_4kv": (-2.31, 7.66, 1.295, 29.22)}
RAIL_PIN = {"diodevdd_4kv": (11.86, 3.715, 15.505, 33.315), "diodevss_4kv": (11.82, 3.72, 15.46, 33.33)}
# where the combs' fingers meet the spines
PAD_FINGERS = {"diodevdd_4kv": [(7.735, 11.295), (16.735, 20.295), (25.735, 29.295)],
               "diodevss_4kv": [(7.66, 11.22), (16.66, 20.22), (25.66, 29.22)]}
RAIL_FINGERS = {"diodevdd_4kv": [(3.715, 6.315), (12.715, 15.315), (21.715, 24.315), (30.715, 33.315)],
                "diodevss_4kv": [(3.72, 6.33), (12.72, 15.33), (21.72, 24.33), (30.72, 33.33)]}
diodes = [("DB", k) for k in range(DEVICES["DB"]["count"])] + [("DT", k) for k in range(DEVICES["DT"]["count"])]
esd = {"pad": [], "vdd": [], "vss": [], "ring": []}
for index, (kind, k) in enumerate(diodes):
    cell = DEVICES[kind]["cell"]
    y = index * (CELL_H + GAP)
    place(CELLS[cell], XD, y)
    pad = PAD_PIN[cell]
    rail = RAIL_PIN[cell]
    pad = (XD + pad[0], y + pad[1], XD + pad[2], y + pad[3])
    rail = (XD + rail[0], y + rail[1], XD + rail[2], y + rail[3])
    with strap_view():
        esd["pad"].append((pad, stack(pad, 2, 7)))
        esd["vdd" if kind == "DT" else "vss"].append((rail, stack(rail, 2, 6 if kind == "DT" else 7)))
    esd["ring"].append((kind, y))

# the diodevss_4kv rings (vdd) joined, the top one to the first D_T's vdd comb on Metal2
ring_db = [y for kind, y in esd["ring"] if kind == "DB"]
for y in ring_db[:-1]:
    metal(1, (XD, y + CELL_H - 0.2, XD + 14.32, y + CELL_H + GAP + 0.2))
y = ring_db[-1] + CELL_H
link = (XD + 12.0, y - 1.35, XD + 15.4, y + GAP + 4.5)
metal(2, link)
vias(1, (XD + 12.0, y - 1.35, XD + 14.32, y))
# the diodevdd_4kv rings (vss) joined
ring_dt = [y for kind, y in esd["ring"] if kind == "DT"]
for y in ring_dt[:-1]:
    metal(1, (XD, y + CELL_H - 0.2, XD + 14.32, y + CELL_H + GAP + 0.2))

# pad bar on both top metals
pads = [box for box, _ in esd["pad"]]
# the bar spreads the pad current over five D_T; each um of its width adds about 1.6 fF to the pad net
RFIN_BAR_W = 6.0
rfin_bar = (pads[0][2] - RFIN_BAR_W, pads[0][1], pads[0][2], pads[-1][3])
with strap_view():
    metal(6, rfin_bar)
    metal(7, rfin_bar)

# clamp beside D_T: groups in two columns, rows mirrored in pairs so that drain and source buses are shared
mc = DEVICES["MC"]
groups = mc["ng"] // mc["group"]
rows = groups // 2
WF_MC = mc["wf"]
GROUP_W = 0.3 + PITCH * mc["group"]
BUS = 5.0
XC = [22.0, 22.0 + GROUP_W + 2.0]
PAIR = 2 * (WF_MC + 1.4) + 2 * BUS
YC = ring_dt[0] + 4.0
clamp_top = YC + (rows // 2) * PAIR
d_buses, s_buses, mc_groups = [], [], []
for r in range(rows):
    pair, odd = divmod(r, 2)
    base = YC + pair * PAIR
    y = base + BUS / 2 + 0.6 if not odd else base + BUS / 2 + 0.6 + 2 * WF_MC + 5.6
    for x in XC:
        mc_groups.append(mos("MC", x, y, drain_bus=BUS / 2, source_bus=BUS / 2, mirror=bool(odd)))
for p in range(rows // 2 + 1):
    s_buses.append(YC + p * PAIR - (BUS / 2 if p else 0))
for p in range(rows // 2):
    d_buses.append(YC + p * PAIR + BUS / 2 + 0.6 + WF_MC + 0.8)
s_boxes, d_boxes = [], []
with strap_view():
    for k, y in enumerate(s_buses):
        height = BUS / 2 if k in (0, len(s_buses) - 1) else BUS
        if k == len(s_buses) - 1:
            y = clamp_top - BUS / 2
        for x in XC:
            box = (x, y, x + GROUP_W, y + height)
            s_boxes.append((box, stack(box, 1, 6)))
    for y in d_buses:
        for x in XC:
            box = (x, y, x + GROUP_W, y + BUS)
            d_boxes.append((box, stack(box, 2, 6)))

# clamp gate lines in the gaps, joined below the array
gc_x = [(XC[0] - 1.7, XC[0] - 0.3), (XC[0] + GROUP_W + 0.3, XC[1] - 0.3), (XC[1] + GROUP_W + 0.3, XC[1] + GROUP_W + 1.7)]
for x0, x1 in gc_x:
    metal(2, (x0, YC - 1.5, x1, clamp_top))
for index, group in enumerate(mc_groups):
    for side, pad in group["g"].items():
        # the middle line takes its vias from the right column's pads only
        if index % 2 == 0 and side == "right":
            continue
        for x0, x1 in gc_x:
            if pad[0] < x1 and pad[2] > x0:
                vias(1, (max(pad[0], x0), pad[1], min(pad[2], x1), pad[3]))
GC_EXIT = 60.0
metal(2, (gc_x[0][0], YC - 1.5, GC_EXIT, YC - 0.5))

# clamp guard ring
ring_x0, ring_x1 = XC[0] - 3.2, XC[1] + GROUP_W + 2.0
ring_y0 = YC - 3.5
n_side = int((clamp_top + 2.5 - ring_y0) / 5.0 + 0.999)
ring_y1 = ring_y0 + 5.0 * n_side
left_ring = taps(ring_x0, ring_y0, 5.0 * n_side)
right_ring = taps(ring_x1, ring_y0, 5.0 * n_side)
n_across = int((ring_x1 - ring_x0 - 1.0) / 5.0)
taps(ring_x0 + 1.0, ring_y0, 5.0 * n_across, horizontal=True)
taps(ring_x0 + 1.0, ring_y1 - 1.0, 5.0 * n_across, horizontal=True)

# top-metal straps of the esd path
vdd_spine = (XD + 11.86, esd["vdd"][0][0][1], 20.2, esd["vdd"][-1][0][3])
vss_spine = (XC[1] + GROUP_W + 1.8, 0.0, XC[1] + GROUP_W + 7.8, clamp_top)
vss_plate = (XD + 11.82, 0.0, vss_spine[2], ring_db[-1] + CELL_H)
with strap_view():
    metal(6, vdd_spine)
    metal(6, vss_spine)
    # a top metal over 30 um wide needs slits: vss is two strips on each top metal, slotted along
    # the return current, which runs down from the clamp to the D_B. TopMetal1 reaches on to the
    # cascode's ring and capacitors.
    VSS_TM2 = [(vss_plate[0], 32.0), (34.0, 54.0)]
    for x0, x1 in VSS_TM2:
        metal(7, (x0, 0.0, x1, clamp_top))
    metal(6, (vss_plate[0], 0.0, 32.0, vss_plate[3]))
    metal(6, (34.0, 0.0, 57.0, 30.0))
    metal(6, (34.0, 0.0, 54.0, vss_plate[3]))
    # both top metals joined over the D_B, where the vss label sits
    vias(6, (esd["vss"][0][0][2] + 0.6, 0.5, 32.0, vss_plate[3] - 0.5))
    vias(6, (34.0, 0.5, 54.0, vss_plate[3] - 0.5))
    # short bridges across the slot, every 40 um
    for y in range(10, int(clamp_top) - 10, 40):
        metal(7, (31.0, y, 35.0, y + 8.0))
        if y + 8.0 < vss_plate[3]:
            metal(6, (31.0, y, 35.0, y + 8.0))
    for y in d_buses:
        metal(6, (vdd_spine[0], y, XC[1] + GROUP_W, y + BUS))
    tv2 = {}
    for k, y in enumerate(s_buses):
        height = BUS / 2 if k in (0, len(s_buses) - 1) else BUS
        if k == len(s_buses) - 1:
            y = clamp_top - BUS / 2
        stripe = (XC[0], y, vss_spine[2], y + height)
        metal(6, stripe)
        tv2[y] = sum(vias(6, (max(XC[0], x0), y, min(vss_spine[0], x1), y + height)) for x0, x1 in VSS_TM2)
    tv2["spine"] = vias(6, (vss_spine[0] + 0.1, vss_plate[3] + 1.0, min(vss_spine[2], VSS_TM2[1][1]), clamp_top - BUS / 2 - 1.0))
# ring to vss under the spine
# (clear of the gate line that leaves the clamp below it)
tie = (right_ring[0], YC + 1.0, right_ring[2], clamp_top - 1.0)
stack(tie, 1, 4)
metal(5, (tie[0], tie[1], tie[2] + 1.2, tie[3]))
vias(4, tie)
vias(5, (tie[0], tie[1], tie[2] + 1.2, tie[3]))
# diodevdd_4kv rings to the clamp ring
for y in ring_dt:
    metal(1, (XD + 14.0, y + 15.0, left_ring[0] + 0.5, y + 22.0))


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


# cascode pair and replica in a guard ring; the replica shares M1's row and M2's row
XK, YK = 56.0, 6.0
ring_k = (XK, YK, XK + 42.0, YK + 25.0)
taps(XK, YK, 25.0)
taps(XK + 41.0, YK, 25.0)
taps(XK + 1.0, YK, 40.0, horizontal=True)
taps(XK + 1.0, YK + 24.0, 40.0, horizontal=True)

y1 = YK + 6.0
x_mr1 = XK + 4.0
# its gate pad stays short of MR2's source bus above
mr1 = mos("MR1", x_mr1, y1, gate_pads=("left",), drain_bus=1.5, source_bus=1.5, pad_top=0.6)
x_m1 = x_mr1 + mr1["width"] + 0.27
m1 = mos("M1", x_m1, y1, gate_pads=("right",), drain_bus=1.5, source_bus=1.5)
dummy_poly(x_mr1 - 0.2, y1, DEVICES["M1"]["wf"])
dummy_poly(x_mr1 + mr1["width"] + 0.07, y1, DEVICES["M1"]["wf"])
dummy_poly(x_m1 + m1["width"] + 0.07, y1, DEVICES["M1"]["wf"])
# the dummy gates joined by poly below the row and tied to the ring left of the replica,
# since a floating net leaves the extracted netlist without a DC solution
rect(GATPOLY, x_mr1 - 0.2, y1 - 0.58, x_m1 + m1["width"] + 0.2, y1 - 0.38)
for x in (x_mr1 - 0.2, x_mr1 + mr1["width"] + 0.07, x_m1 + m1["width"] + 0.07):
    rect(GATPOLY, x, y1 - 0.58, x + L_GATE, y1 - 0.1)
rect(GATPOLY, x_mr1 - 1.0, y1 - 0.95, x_mr1 - 0.05, y1 - 0.38)
rect(CONT, x_mr1 - 0.9, y1 - 0.88, x_mr1 - 0.74, y1 - 0.72)
metal(1, (XK + 0.5, y1 - 0.98, x_mr1 - 0.64, y1 - 0.62))

# M2 sits on M1's drain bus: its source bus is that bus on Metal1
y2 = m1["d"][3] + 0.6
mr2 = mos("MR2", x_mr1, y2, gate_pads=("right",), drain_bus=1.5, source_bus=m1["d"][3] - m1["d"][1])
x_m2 = x_m1 + (m1["width"] - 0.3 - PITCH * DEVICES["M2"]["ng"]) / 2
m2 = mos("M2", x_m2, y2, gate_pads=("left",), drain_bus=1.5, source_bus=m1["d"][3] - m1["d"][1])
vias(1, (m2["s"][0], m2["s"][1], m2["s"][2], m2["s"][3]))
vias(1, (mr2["s"][0], mr2["s"][1], min(mr2["s"][2], mr1["d"][2]), mr2["s"][3]))

# vg2: the replica's gate and M2's gate joined on Metal1
vg2_block = (mr2["g"]["right"][0] + 0.45, mr2["g"]["right"][1], m2["g"]["left"][0] + 0.5, m2["g"]["left"][3])
metal(1, vg2_block)
vg2_tap = (x_mr1 + 3.0, vg2_block[1] + 0.1, x_mr1 + 6.0, vg2_block[3] - 0.1)
stack(vg2_tap, 1, 3)
vg2_column = (vg2_tap[0] + 0.5, vg2_tap[1], vg2_tap[2] + 0.5, 47.0)
metal(3, vg2_column)

# Rs1 under the row, from the replica's source (sr) to the ring
rs1_low, rs1_high = resistor("Rs1", x_mr1, YK + 2.3)
metal(1, (rs1_low[0], YK + 0.5, rs1_low[2], rs1_low[3]))
metal(1, (x_mr1, rs1_high[1], mr1["s"][2], mr1["s"][1]))
# ring to the vss strips on TopMetal1
tie_k = (XK, YK + 3.0, XK + 1.0, YK + 15.0)
stack(tie_k, 1, 4)
metal(5, (XK - 6.0, tie_k[1], XK + 1.0, tie_k[3]))
vias(4, tie_k)
vias(5, (XK - 6.0, tie_k[1], XK + 1.0, 16.0))

# RB below the ring, Rv1 left of it
rb_low, rb_high = resistor("RB", mr1["g"]["left"][0] + 0.75, 2.0, horizontal=True)
rv1_low, rv1_high = resistor("Rv1", XK - 3.0, YK + 2.0)
vg1_column = (mr1["g"]["left"][0] + 0.05, rb_low[1] - 0.1, mr1["g"]["left"][0] + 0.9, mr1["g"]["left"][3])
metal(2, vg1_column)
vias(1, (vg1_column[0], mr1["g"]["left"][1], vg1_column[2], mr1["g"]["left"][3]))
stack(grow(rb_low, 0.06), 1, 2)
stack(grow(rv1_low, 0.1), 1, 2)
metal(2, (rv1_low[0] - 0.1, rv1_low[1] - 0.1, vg1_column[2], rv1_low[3] + 0.3))
# iref: Rv1's top to the replica's drain bus
stack(grow(rv1_high, 0.1), 1, 2)
iref_column = (rv1_high[0] - 0.1, rv1_high[1] - 0.1, rv1_high[2] + 0.1, mr2["d"][3] - 0.2)
metal(2, iref_column)
metal(2, (iref_column[0], mr2["d"][1] + 0.3, mr2["d"][2], mr2["d"][3] - 0.2))

# g1: M1's gate pad, RB's far end and Cdc's bottom plate on Metal5
g1_tap = (m1["g"]["right"][2] - 1.0, m1["g"]["right"][1], m1["g"]["right"][2], m1["g"]["right"][3])
stack(g1_tap, 1, 5)
cdc_top, cdc_bottom = capacitor("Cdc", XK + 45.0, YK)
g1_strap = (g1_tap[0], g1_tap[1], cdc_bottom[0] + 0.3, g1_tap[3])
metal(5, g1_strap)
stack(grow(rb_high, 0.06), 1, 5)
metal(5, (rb_high[0] - 0.06, rb_high[1] - 0.06, cdc_bottom[0] + 0.3, cdc_bottom[1] + 0.3))

# Cout above M2's drain, Cg2 and Cf side by side on one vss plate
cout_top, cout_bottom = capacitor("Cout", x_m2 + 13.8, ring_k[3] + 2.5)
d_riser = (cout_top[0], m2["d"][1], cout_top[0] + 2.0, cout_bottom[1] - 1.0)
metal(2, d_riser)
d_tap = (cout_top[0], d_riser[3] - 2.0, cout_top[0] + 4.0, d_riser[3])
stack(d_tap, 2, 6)
metal(6, (d_tap[0], d_tap[1], d_tap[2], cout_top[1] + 1.0))
rfout_tab = (cout_bottom[2] - 0.3, cout_bottom[1] + 2.5, cout_bottom[2] + 2.6, cout_bottom[1] + 6.5)
metal(5, rfout_tab)

cg2_top, cg2_bottom = capacitor("Cg2", XK, 48.0)
cf_top, cf_bottom = capacitor("Cf", XK + 42.0, 48.0)
metal(5, (cg2_bottom[2] - 0.3, cf_bottom[1], cf_bottom[0] + 0.3, cf_bottom[3]))
metal(6, (cg2_top[2] - 1.0, cf_top[1] + 2.0, cf_top[0] + 1.0, cf_top[1] + 8.0))
vg2_top = (vg2_column[0], vg2_column[3] - 3.0, vg2_column[2], vg2_column[3] - 0.4)
stack(vg2_top, 3, 6)
metal(6, (vg2_top[0], vg2_top[1], vg2_top[2], cg2_top[1] + 1.0))
vss_tab_k = (XK - 6.0, 56.0, cg2_bottom[0] + 0.3, 68.0)
metal(5, vss_tab_k)
vias(5, (XK - 6.0, 56.0, XK - 2.5, 68.0))

# bias pMOS (MB) and Rp left of the ring, under the vss plate
mb = mos("MB", 44.0, 40.0, gate_pads=("left",))
mb_ntap = 47.0
place(CELLS["ntap_unit"], mb_ntap, 40.0)
rect(NWELL, 44.0 - 0.31, 40.0 - 0.31, mb_ntap + 1.24, 40.0 + DEVICES["MB"]["wf"] + 0.31)
# its own well on vg2, with its source
metal(1, (mb["s"][0], mb["s"][1], mb_ntap + 1.0, mb["s"][3]))
metal(1, (mb_ntap, mb["s"][1], mb_ntap + 1.0, 44.9))
vg2_west = (39.8, mb["s"][1], vg2_column[2], mb["s"][3])
metal(3, vg2_west)
stack((mb_ntap - 1.0, mb["s"][1], mb_ntap + 1.0, mb["s"][3]), 1, 3)
# drain to the vss plate above
stack((mb["d"][0] - 0.4, mb["d"][1], mb["d"][2] + 0.7, mb["d"][3] + 1.3), 2, 6)
# gate to vg1 at Rv1's foot
vg1_west = (41.5, rv1_low[1] - 0.1, 42.1, mb["g"]["left"][3])
metal(2, vg1_west)
metal(2, (vg1_west[0], rv1_low[1] - 0.1, rv1_low[0], rv1_low[3] + 0.3))
metal(1, (vg1_west[0], mb["g"]["left"][1], mb["g"]["left"][2], mb["g"]["left"][3]))
vias(1, (vg1_west[0], mb["g"]["left"][1], vg1_west[2], mb["g"]["left"][3]))

rp_low, rp_high = resistor("Rp", 40.0, 45.0)
stack(grow(rp_low, 0.1), 1, 3)
metal(3, (vg2_west[0], vg2_west[1], rp_low[2] + 0.1, rp_low[3] + 0.1))
stack(grow(rp_high, 0.1), 1, 2)
vddc_pad = (rp_high[0] - 0.9, rp_high[1] - 0.1, rp_high[2] + 0.9, rp_high[3] + 1.6)
metal(2, vddc_pad)

# clamp driver and hold timer, right of the clamp
X_EDGE = 155.0
YP = 100.0
vss_rail_p = (vss_spine[0], YP - 8.0, 126.0, YP - 4.0)
metal(6, vss_rail_p)
vdd_rail = (vdd_spine[0], clamp_top + 2.0, X_EDGE, clamp_top + 8.0)
vdd_drop = (50.0, YP - 2.0, 55.0, vdd_rail[3])
metal(6, vdd_rail)
metal(6, vdd_drop)

mp = mos("MP", 58.0, YP, gate_pads=("left", "right"))
mn = mos("MN", 72.0, YP, gate_pads=("left",))
mk = mos("MK", 78.0, YP, gate_pads=("left",))
mr = mos("MR", 84.0, YP, gate_pads=("right",))
ntap_x = mp["s"][2] + 1.6
place(CELLS["ntap_unit"], ntap_x, YP)
rect(NWELL, 58.0 - 0.31, YP - 0.31, ntap_x + 1.24, YP + 5.31)
metal(1, (ntap_x, mp["s"][1], ntap_x + 1.0, YP + 4.9))
metal(1, (50.5, mp["s"][1], ntap_x + 1.0, mp["s"][3]))
stack((50.5, mp["s"][1], 54.5, mp["s"][3]), 1, 6)
ptap_x = mr["s"][2] + 2.2
place(CELLS["tap_unit"], ptap_x, YP)
metal(1, (mr["s"][0], mr["s"][1], ptap_x + 1.0, mr["s"][3]))
metal(1, (ptap_x, mr["s"][1], ptap_x + 1.0, YP + 4.9))

# timer row right of the driver: nMOS, a ptap, then the pMOS in one well with an ntap
ms = mos("MS", 97.0, YP, gate_pads=("left",))
mnr = mos("MNR", 101.5, YP, gate_pads=("right",))
ptap_t = 125.0
place(CELLS["tap_unit"], ptap_t, YP)
metal(1, (mnr["s"][0], mnr["s"][1], ptap_t + 1.0, mnr["s"][3]))
metal(1, (ptap_t, mnr["s"][1], ptap_t + 1.0, YP + 4.9))
# the ntap in the middle keeps every pMOS within 20 um of it (LU.a)
mt = mos("MT", 128.0, YP, gate_pads=("left",))
ntap_t = 140.0
place(CELLS["ntap_unit"], ntap_t, YP)
mpr = mos("MPR", 142.5, YP, gate_pads=("left",))
mpf = mos("MPF", 150.0, YP, gate_pads=("left",))
rect(NWELL, 128.0 - 0.31, YP - 0.31, mpf["s"][2] + 0.31, YP + 5.31)
# MT's gate on vss
metal(1, (ptap_t, mt["g"]["left"][1], mt["g"]["left"][2], mt["g"]["left"][3]))

for device in (mn, mr, ms, mnr):
    x0, x1 = device["s"][0], device["s"][2]
    if x1 - x0 < 1.8:
        x0, x1 = (x0 + x1) / 2 - 0.9, (x0 + x1) / 2 + 0.9
    metal(1, (x0, vss_rail_p[1] + 1.0, x1, device["s"][3]))
    stack((x0, vss_rail_p[1] + 1.0, x1, vss_rail_p[3]), 1, 6)

# vdd of the timer's pMOS: TopMetal2 down from the vdd rail
metal(1, (mt["s"][0], mt["s"][1], mpf["s"][2], mt["s"][3]))
metal(1, (ntap_t, mt["s"][1], ntap_t + 1.0, YP + 4.9))
vdd_east = (146.0, YP - 3.5, 154.0, vdd_rail[3])
stack((vdd_east[0], vdd_east[1], vdd_east[2], mt["s"][3]), 1, 7)
metal(7, vdd_east)
vias(6, (vdd_east[0], vdd_rail[1], vdd_east[2], vdd_rail[3]))

# gc: the clamp's gate line up to the inverter's drains and the keeper's gate, and on to R3 and CF
gc_column = (55.2, YC - 1.5, 56.2, YP + 32.5)
metal(3, gc_column)
vias(2, (gc_column[0], YC - 1.5, gc_column[2], YC - 0.5))
gc_line = (gc_column[0], YP + 6.8, mk["g"]["left"][0] + 0.8, YP + 8.0)
metal(2, gc_line)
vias(2, (gc_column[0], gc_line[1], gc_column[2], gc_line[3]))
metal(2, (mk["g"]["left"][0] - 0.4, mk["g"]["left"][1], mk["g"]["left"][0] + 0.6, gc_line[3]))
vias(1, (mk["g"]["left"][0], mk["g"]["left"][1], mk["g"]["left"][0] + 0.6, mk["g"]["left"][3]))

# x: inverter input, keeper drain, R1 and C1
metal(1, (mp["g"]["right"][0], mp["g"]["right"][1], mn["g"]["left"][2], mp["g"]["right"][3]))
cx_tap = (mp["g"]["left"][0] + 0.05, mp["g"]["left"][1], mp["g"]["left"][0] + 0.9, mp["g"]["left"][3])
stack(cx_tap, 1, 3)
cx_y = (YP + 8.6, YP + 9.4)
cx_line = (cx_tap[0], cx_y[0], mk["d"][2], cx_y[1])
metal(3, (cx_tap[0], cx_tap[1], cx_tap[2], cx_y[1]))
metal(3, cx_line)
stack((mk["d"][0], mk["d"][1], mk["d"][2], mk["d"][3]), 2, 3)
metal(3, (mk["d"][0], mk["d"][1], mk["d"][2], cx_y[1]))

# R1 above MP, its vdd end into the vdd drop
r1_low, r1_high = resistor("R1", 57.5, YP + 13.0)
metal(1, (53.5, r1_low[1] - 0.1, r1_low[2], r1_low[3]))
stack((51.0, r1_low[1] - 1.8, 54.5, r1_low[3]), 1, 6)
x_stack = (59.3, YP + 8.9, 61.3, r1_high[3] + 0.02)
stack(x_stack, 1, 6)
c1_top, c1_bottom = capacitor("C1", 63.0, YP + 14.0)
metal(6, (x_stack[0], x_stack[1], x_stack[2], YP + 20.0))
metal(6, (x_stack[0], YP + 16.0, c1_top[0] + 1.0, YP + 20.0))
c1_vss = (c1_bottom[0] + 4.0, vss_rail_p[1], c1_bottom[0] + 14.0, c1_bottom[1] + 0.2)
metal(5, c1_vss)
# C1's plate reaches the rail through MN's source stack

# R3 (gc) and RF (f) above C1; CF from gc to f beside C1
cf_top, cf_bottom = capacitor("CF", 78.0, YP + 14.0)
r3_low, r3_high = resistor("R3", 63.0, YP + 35.0)
rf_low, rf_high = resistor("RF", 68.0, YP + 35.0)
gc_strap = (56.8, YP + 30.0, cf_top[0] + 1.0, YP + 32.5)
metal(3, (gc_column[0], gc_strap[1], gc_strap[0] + 2.0, gc_strap[3]))
stack((gc_strap[0], gc_strap[1], gc_strap[0] + 2.0, gc_strap[3]), 3, 6)
metal(6, gc_strap)
stack((62.5, gc_strap[1], 64.3, r3_low[3]), 1, 6)
# vss ends of R3 and RF to C1's bottom plate
metal(1, (r3_high[0], r3_high[1], rf_low[2], r3_high[3]))
rf_vss = (65.9, r3_high[1] - 1.6, 67.6, r3_high[3])
stack(rf_vss, 1, 5)
metal(5, (rf_vss[0], c1_bottom[3] - 0.6, rf_vss[2], rf_vss[3]))
f_stack = (69.8, rf_high[1] - 1.6, 71.5, rf_high[3])
stack(f_stack, 1, 5)
f_strap = (f_stack[0], cf_bottom[3] - 0.5, cf_bottom[0] + 2.6, f_stack[3])
metal(5, f_strap)
# f down to MS's gate
f_drop = (ms["g"]["left"][0] - 0.7, ms["g"]["left"][1] - 0.2, cf_bottom[2], cf_bottom[1] + 0.4)
metal(5, f_drop)
stack((ms["g"]["left"][0], ms["g"]["left"][1], ms["g"]["left"][0] + 0.9, ms["g"]["left"][3]), 1, 5)

# k: keeper to release
k_tap = (mk["s"][0], mk["s"][1], mk["s"][2], mk["s"][3])
stack(k_tap, 1, 3)
k_line = (mk["s"][0], mk["s"][1], mr["d"][2], mk["s"][1] + 0.8)
metal(3, k_line)
metal(3, (mr["d"][0], mk["s"][1], mr["d"][2], mr["d"][3]))
vias(2, mr["d"])

# r: release inverter's drains to MR's and MPF's gates
r_line = (mr["g"]["right"][2] - 0.64, YP + 8.0, mpf["g"]["left"][0] + 0.9, YP + 8.8)
metal(3, r_line)
r_tap = (mr["g"]["right"][2] - 0.64, mr["g"]["right"][1], mr["g"]["right"][2], mr["g"]["right"][3])
stack(r_tap, 1, 3)
metal(3, (r_tap[0], r_tap[1], r_tap[2], r_line[3]))
r_gate = (mpf["g"]["left"][0], mpf["g"]["left"][1], mpf["g"]["left"][0] + 0.9, mpf["g"]["left"][3])
stack(r_gate, 1, 3)
metal(3, (r_gate[0], r_gate[1], r_gate[2], r_line[3]))
for device, side in ((mnr, 0), (mpr, 1)):
    d = device["d"]
    riser = (d[0], d[1], d[0] + 1.0, r_line[3]) if side == 0 else (d[2] - 1.0, d[1], d[2], r_line[3])
    metal(3, riser)
    vias(2, (riser[0], d[1], riser[2], d[3]))

# y: timer node, C2's top plate
y_line = (ms["d"][0] - 0.1, YP + 9.6, mpf["d"][2], YP + 10.4)
metal(4, y_line)
y_taps = [(ms["d"], 2), (mt["d"], 2), (mpf["d"], 2)]
y_taps = [((d[2] - min(1.2, d[2] - d[0]), d[1], d[2], d[3]), low) for d, low in y_taps]
y_taps.append(((mnr["g"]["right"][2] - 0.9, mnr["g"]["right"][1], mnr["g"]["right"][2], mnr["g"]["right"][3]), 1))
y_taps.append(((mpr["g"]["left"][0], mpr["g"]["left"][1], mpr["g"]["left"][0] + 0.9, mpr["g"]["left"][3]), 1))
for tap, low in y_taps:
    stack(tap, low, 4)
    metal(4, (tap[0], tap[1], tap[2], y_line[3]))
c2_top, c2_bottom = capacitor("C2", 97.0, YP + 36.0)
y_stack = (130.0, y_line[1] - 0.4, 133.0, y_line[3] + 0.8)
stack(y_stack, 4, 6)
metal(6, (y_stack[0], y_stack[1], y_stack[2], c2_top[1] + 1.0))
c2_vss = (99.0, vss_rail_p[1], 112.0, c2_bottom[1] + 0.6)
# C2's plate reaches the rail through MNR's source stack
metal(5, c2_vss)

# esd path resistance from the drawn geometry (sheet and via values as kpex uses them)
SHEET = {6: 0.018, 7: 0.011}
CUT = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1}


def parallel(resistances):
    return 1.0 / sum(1.0 / r for r in resistances)


def stack_resistance(counts, levels):
    return sum(CUT[level] / counts[level] for level in levels)


def strap(resistance_per_um, sources, sinks, y0, y1, step=0.05):
    """power-equivalent resistance of a strap along y that carries current from sources to sinks
    (positions and shares of the whole current)"""
    total, y = 0.0, y0
    while y < y1:
        current = sum(share for at, share in sources if at < y) - sum(share for at, share in sinks if at < y)
        total += resistance_per_um(y) * current * current * step
        y += step
    return total


def centre(box):
    return (box[1] + box[3]) / 2


n_dt = DEVICES["DT"]["count"]
middle = len(esd["pad"]) - n_dt + n_dt // 2


# ports, each label on a pin shape; the esd nets are labelled at the diodes' end of their straps
label(6, "rfin", esd["pad"][middle][0])
label(6, "vdd", esd["vdd"][len(esd["vdd"]) // 2][0])
label(7, "vss", esd["vss"][-1][0])
label(6, "g", grow(cdc_top, -10.0))
label(1, "s", m1["s"])
label(2, "d", m2["d"])
label(5, "rfout", rfout_tab)
label(2, "vddc", vddc_pad)
label(2, "iref", iref_column)
label(5, "g1", (g1_strap[0] + 1.5, g1_strap[1], g1_strap[0] + 4.5, g1_strap[3]))
label(2, "gc", (50.0, YC - 1.5, 54.0, YC - 0.5))
label(2, "vg1", (vg1_column[0], vg1_column[1] + 1.0, vg1_column[2], vg1_column[1] + 3.0))
label(3, "vg2", (vg2_column[0], vg2_column[1] + 8.0, vg2_column[2], vg2_column[1] + 11.0))
label(3, "x", (cx_line[0] + 5.0, cx_line[1], cx_line[0] + 9.0, cx_line[3]))
label(4, "y", (y_line[0] + 12.0, y_line[1], y_line[0] + 16.0, y_line[3]))
label(3, "r", (r_line[0] + 3.0, r_line[1], r_line[0] + 7.0, r_line[3]))
label(3, "k", (k_line[0] + 2.5, k_line[1], k_line[0] + 5.5, k_line[3]))
label(5, "f", (f_drop[0], f_drop[1] + 3.0, f_drop[2], f_drop[1] + 7.0))

# strap ends: the ports where core has them, the diodes' pins and the clamp's buses
label(6, "rfin", esd["pad"][middle][0], straps)
label(6, "vdd", esd["vdd"][len(esd["vdd"]) // 2][0], straps)
label(7, "vss", esd["vss"][-1][0], straps)
# a diode's comb meets its spine at every finger, so each finger carries a label of the pin
rails = {"DT": iter(esd["vdd"]), "DB": iter(esd["vss"])}
for (kind, y), (pad, _) in zip(esd["ring"], esd["pad"]):
    cell = DEVICES[kind]["cell"]
    for y0, y1 in PAD_FINGERS[cell]:
        label(2, "rfin_esd", (pad[0], y + y0, pad[2], y + y1), straps)
    rail = next(rails[kind])[0]
    for y0, y1 in RAIL_FINGERS[cell]:
        label(2, "vdd_esd" if kind == "DT" else "vss_esd", (rail[0], y + y0, rail[2], y + y1), straps)
for box, _ in d_boxes:
    label(2, "vdd_clamp", box, straps)
for box, _ in s_boxes:
    label(1, "vss_clamp", box, straps)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
library.write_gds(OUT)
strap_library.write_gds(OUT_STRAPS)


def esd_path():
    dt_pads = esd["pad"][len(esd["pad"]) - n_dt:]
    bar_r = 1.0 / (RFIN_BAR_W / SHEET[6] + RFIN_BAR_W / SHEET[7])
    stripe_w = BUS
    d_share = 1.0 / len(d_buses)
    s_centres = []
    for k, y in enumerate(s_buses):
        end = k in (0, len(s_buses) - 1)
        y = clamp_top - BUS / 2 if k == len(s_buses) - 1 else y
        s_centres.append((y + (BUS / 4 if end else BUS / 2), (1.0 if end else 2.0) / rows))
    tm2_w = sum(x1 - x0 for x0, x1 in VSS_TM2)
    clamp_plate_r = 1.0 / (tm2_w / SHEET[7] + (vss_spine[2] - vss_spine[0]) / SHEET[6])
    low_plate_r = 1.0 / (tm2_w / SHEET[7] + (32.0 - vss_plate[0] + 54.0 - 34.0) / SHEET[6])
    vss_label_y = centre(esd["vss"][-1][0])
    collect = XC[1] + GROUP_W - XC[0]
    return [
        ("pad bar to the five D_T (TopMetal1 and 2)",
         strap(lambda y: bar_r, [(centre(esd["pad"][middle][0]), 1.0)], [(centre(b), 1.0 / n_dt) for b, _ in dt_pads], 0, 300)),
        ("D_T pad stacks (Via2 to TopVia1)", parallel([stack_resistance(c, (2, 3, 4, 5)) for _, c in dt_pads])),
        ("D_T vdd stacks (Via2 to TopVia1)", parallel([stack_resistance(c, (2, 3, 4, 5)) for _, c in esd["vdd"]])),
        ("vdd spine along the D_T (TopMetal1)",
         strap(lambda y: SHEET[6] / (vdd_spine[2] - vdd_spine[0]), [(centre(b), 1.0 / n_dt) for b, _ in esd["vdd"]],
               [(y + BUS / 2, d_share) for y in d_buses], 0, 300)),
        ("vdd stripes over the clamp (TopMetal1)", SHEET[6] / stripe_w * (XC[0] - vdd_spine[2] + collect / 3) / len(d_buses)),
        ("clamp drain stacks (TopVia1 to Via2)", parallel([stack_resistance(c, (2, 3, 4, 5)) for _, c in d_boxes])),
        ("clamp drain Via1", CUT[1] / sum(g["drain_vias"] for g in mc_groups)),
        ("clamp source stacks (Via1 to TopVia1)", parallel([stack_resistance(c, (1, 2, 3, 4, 5)) for _, c in s_boxes])),
        ("source stripes to TopMetal2 (TopVia2)", CUT[6] / sum(n for key, n in tv2.items() if key != "spine")),
        ("vss return to the label at D_B (TopMetal1 and 2)",
         strap(lambda y: clamp_plate_r if y > vss_plate[3] else low_plate_r, s_centres, [(vss_label_y, 1.0)], 0, 300)),
    ]


if "--resistance" in sys.argv:
    path = esd_path()
    for name, value in path:
        print(f"{name:52s} {1000 * value:7.1f} mohm")
    print(f"{'esd path in all':52s} {1000 * sum(v for _, v in path):7.1f} mohm")
