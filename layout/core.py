import os
import sys

from draw import (CELLS, DEVICES, NWELL, OUT, OUT_INPUT, OUT_STRAPS, PITCH, input_library,
                  inputs, label, library, metal, mos, place, rect, resistor, capacitor, rf_mos, stack,
                  strap_library, strap_view, straps, taps, top, vias)
import input_stage

# M1 alone, wired as in the core, for comparing kpex's gate capacitance with Magic's
# (layout/m1_compare.py); its bulk is a line of taps under the source bus
if "--m1" in sys.argv:
    top.name = "m1"
    alone = rf_mos("M1", 0.0, 0.0)
    bulk = taps(0.0, alone["s"][1] - 3.0, alone["width"], horizontal=True)
    label(3, "g1", alone["plate"])
    label(2, "s", alone["s"])
    label(2, "d", alone["d"])
    label(1, "vss", bulk)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    library.write_gds(os.path.join(os.path.dirname(OUT), "m1.gds"))
    sys.exit(0)


# esd column at the pad edge: D_B at the bottom, D_T above. D_B grew from two cells to three for
# 2.67 A, and the added cells go below y = 0, so the clamp and the rest keep their places.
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
DB_BELOW = DEVICES["DB"]["count"] - 2
for index, (kind, k) in enumerate(diodes):
    cell = DEVICES[kind]["cell"]
    y = round((index - DB_BELOW) * (CELL_H + GAP), 3)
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

# pad bar on TopMetal2 alone, the pins' stacks below it
pads = [box for box, _ in esd["pad"]]
# The bar spreads the pad current over five D_T and three D_B. It is widened to the left, over bare
# substrate, since 2.67 A made its resistance count. TopMetal1 under it added about 25 fF to the pad
# net for 40 percent less resistance.
RFIN_BAR_W = 10.0
rfin_bar = (pads[0][2] - RFIN_BAR_W, pads[0][1], pads[0][2], pads[-1][3])
with strap_view():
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
vss_plate = (XD + 11.82, ring_db[0], vss_spine[2], ring_db[-1] + CELL_H)
with strap_view():
    metal(6, vdd_spine)
    metal(6, vss_spine)
    # a top metal over 30 um wide needs slits: vss is two strips on each top metal, slotted along
    # the return current, which runs down from the clamp to the D_B. TopMetal1 reaches on to the
    # cascode's ring and capacitors.
    VSS_TM2 = [(vss_plate[0], 32.0), (34.0, 54.0)]
    for x0, x1 in VSS_TM2:
        metal(7, (x0, vss_plate[1] if x0 == vss_plate[0] else 0.0, x1, clamp_top))
    metal(6, (vss_plate[0], vss_plate[1], 32.0, vss_plate[3]))
    metal(6, (34.0, 0.0, 57.0, 30.0))
    metal(6, (34.0, 0.0, 54.0, vss_plate[3]))
    # both top metals joined over the D_B, where the vss label sits
    vias(6, (esd["vss"][0][0][2] + 0.6, vss_plate[1] + 0.5, 32.0, vss_plate[3] - 0.5))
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


# input pair, replica bias and their capacitors right of the clamp
ports, geometry = input_stage.draw()

# clamp driver and hold timer, right of the clamp
X_EDGE = 155.0
CELL_EDGE = input_stage.X_EDGE
YP = 100.0
vss_rail_p = (vss_spine[0], YP - 8.0, 126.0, YP - 4.0)
metal(6, vss_rail_p)
vdd_rail = (vdd_spine[0], clamp_top + 2.0, CELL_EDGE, clamp_top + 8.0)
vdd_drop = (50.0, YP - 2.0, 55.0, vdd_rail[3])
metal(6, vdd_rail)
metal(6, vdd_drop)

mp = mos("MP", 58.0, YP, gate_pads=("left", "right"))
mn = mos("MN", 72.0, YP, gate_pads=("left",))
mk = mos("MK", 78.0, YP, gate_pads=("left",))
mr = mos("MR", 84.0, YP, gate_pads=("right",))
ntap_x = 55.4
place(CELLS["ntap_unit"], ntap_x, YP)
rect(NWELL, ntap_x - 0.24, YP - 0.31, mp["s"][2] + 0.31, YP + 5.31)
metal(1, (ntap_x, mp["s"][1], ntap_x + 1.0, YP + 4.9))
metal(1, (50.5, mp["s"][1], mp["s"][0] + 0.5, mp["s"][3]))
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
# the strap stops at the tap's own Metal1 on the right: MPR's gate pad is 0.28 um off, and
# beside a line wider than 0.3 um over a run of more than 1 um Metal1 needs 0.22 um (M1.e)
metal(1, (ntap_t, mt["s"][1], ntap_t + 0.92, YP + 4.9))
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
metal(2, (mn["d"][0] + 0.9, mn["d"][1], mn["d"][2] - 0.05, gc_line[3]))
vias(2, (gc_column[0], gc_line[1], gc_column[2], gc_line[3]))
metal(2, (mk["g"]["left"][0] - 0.4, mk["g"]["left"][1], mk["g"]["left"][0] + 0.6, gc_line[3]))
vias(1, (mk["g"]["left"][0], mk["g"]["left"][1], mk["g"]["left"][0] + 0.6, mk["g"]["left"][3]))

# n2: the last stage's gates, MP and MN, down from the control block on Metal4
n2_drop = (70.75, mn["g"]["left"][1], 71.55, YP + 24.2)
metal(1, (n2_drop[0], mn["g"]["left"][1], n2_drop[2], mp["g"]["right"][3]))
stack((n2_drop[0], mn["g"]["left"][1], n2_drop[2], mn["g"]["left"][3]), 1, 4)
metal(4, n2_drop)

# x: keeper drain, R1 and C1, and on to the control block
cx_y = (YP + 8.6, YP + 9.4)
cx_line = (59.3, cx_y[0], mk["d"][2], cx_y[1])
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
gc_strap = (56.8, YP + 30.0, 66.0, YP + 32.5)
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
# over C1's vss plate, so it reaches CF's plate from above
f_strap = (f_stack[0], c1_bottom[3] + 0.6, cf_bottom[0] + 2.6, f_stack[3])
metal(5, f_strap)
metal(5, (cf_bottom[0] + 0.6, cf_bottom[3] - 0.5, f_strap[2], f_strap[3]))
# f down to MS's gate
f_drop = (cf_bottom[2] - 1.5, ms["g"]["left"][1] - 0.2, ms["g"]["left"][0] + 0.9, cf_bottom[1] + 0.4)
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

# control block between the timer row and C2: the driver's first two stages, the level hold and
# MRF in the lower row, the pMOS and MN3 in the upper row
YN = YP + 14.5
YU = YP + 25.0
mrf = mos("MRF", 93.0, YN, gate_pads=("left",))
mn1 = mos("MN1", 100.5, YN, gate_pads=("left",))
mn2 = mos("MN2", 105.5, YN, gate_pads=("left",))
ptap_b = 108.5
place(CELLS["tap_unit"], ptap_b, YN)
md2 = mos("MD2", 111.0, YN, gate_pads=("left",))
md1 = mos("MD1", 118.0, YN, gate_pads=("left",))
mk2 = mos("MK2", 128.0, YN, gate_pads=("left",))
mn3 = mos("MN3", 118.0, YU, gate_pads=("left",))
mp3 = mos("MP3", 134.0, YU, gate_pads=("left",))
mp1 = mos("MP1", 137.0, YU, gate_pads=("left",))
mp2 = mos("MP2", 143.5, YU, gate_pads=("left",))
ntap_b = 146.0
place(CELLS["ntap_unit"], ntap_b, YU)
rect(NWELL, mp3["s"][0] - 0.31, YU - 0.31, ntap_b + 1.24, YU + 5.31)

# vss: the lower row's sources and MN3's, to C2's vss plate
vss_b = (mrf["s"][0], mrf["s"][1], md2["s"][2], mrf["s"][3])
metal(1, vss_b)
# flush with the tap's Metal1 on the right, 0.28 um from MD2's gate pad (M1.e)
metal(1, (ptap_b, vss_b[1], ptap_b + 0.92, YN + 4.9))
stack((105.5, vss_b[1], 111.8, vss_b[3]), 1, 5)
mn3_vss = (mn3["s"][0], mn3["s"][1] + 0.2, mn3["s"][0] + 3.0, mn3["s"][3])
stack(mn3_vss, 1, 5)
metal(5, (mn3_vss[0], mn3_vss[1], mn3_vss[2], c2_bottom[1] + 0.6))

# vdd: the upper row's pMOS sources and the ntap, up to the vdd drop on TopMetal2
vdd_b = (mp3["s"][0], mp3["s"][1], 153.5, mp3["s"][3])
metal(1, vdd_b)
metal(1, (ntap_b, vdd_b[1], ntap_b + 1.0, YU + 4.9))
stack((147.8, YU - 3.2, 153.5, YU - 0.6), 1, 7)

# h1, h2: the diodes under MK2, each gate on its drain, each drain on the next source by Metal2
for device in (md2, md1):
    pad = device["g"]["left"]
    metal(1, (pad[0], pad[1], pad[0] + 0.5, device["d"][3]))
    vias(1, (pad[0], device["d"][1], pad[0] + 0.5, device["d"][3]))
    metal(2, (pad[0], device["d"][1], device["d"][2], device["d"][3]))
for lower, upper in ((md2, md1), (md1, mk2)):
    x0 = lower["d"][2] - 0.58
    metal(2, (x0, upper["s"][1], lower["d"][2], lower["d"][3]))
    metal(2, (x0, upper["s"][1], upper["s"][0] + 0.7, upper["s"][3]))
    vias(1, (upper["s"][0], upper["s"][1], upper["s"][0] + 0.7, upper["s"][3]))

# x: from the keeper's drain on Metal3 to MN1, MK2 and MP1
tx = (mk["d"][0], YP + 11.0, mp1["g"]["left"][0] + 0.9, YP + 11.6)
metal(3, (mk["d"][0], cx_y[0], mk["d"][0] + 0.8, tx[3]))
metal(3, tx)
stack((99.3, mn1["g"]["left"][1], 100.1, mn1["g"]["left"][3]), 1, 3)
metal(3, (99.3, tx[1], 100.1, mn1["g"]["left"][3]))
x_mk2 = (mk2["d"][0], tx[1], mk2["d"][2], mk2["d"][3])
stack((mk2["d"][0], mk2["d"][1], mk2["d"][2], mk2["d"][3]), 2, 4)
metal(4, x_mk2)
vias(3, (x_mk2[0], tx[1], x_mk2[2], tx[3]))
x_mp1 = (mp1["g"]["left"][0] + 0.1, tx[1], mp1["g"]["left"][0] + 0.9, mp1["g"]["left"][3])
stack((x_mp1[0], mp1["g"]["left"][1], x_mp1[2], x_mp1[3]), 1, 4)
metal(4, x_mp1)
vias(3, (x_mp1[0], tx[1], x_mp1[2], tx[3]))

# n1: first stage's drains, the second stage's gates and CF's top plate
n1_low = (104.3, mn1["d"][1], 105.1, YP + 21.8)
metal(2, (mn1["d"][0], mn1["d"][1], n1_low[2], mn1["d"][3]))
metal(2, n1_low)
vias(1, (104.3, mn2["g"]["left"][1], 105.1, mn2["g"]["left"][3]))
metal(2, (96.6, mn1["d"][1] + 0.7, mn1["d"][0] + 0.2, mn1["d"][3]))
cf_feed = (96.4, YN + 1.4, 98.6, YN + 3.4)
stack(cf_feed, 2, 6)
metal(6, (cf_top[2] - 1.0, cf_feed[1], cf_feed[2], cf_feed[3]))
n1_track = (104.3, YP + 21.2, 141.9, YP + 21.8)
metal(2, n1_track)
n1_high = (141.3, n1_track[1], 141.9, mp1["d"][3])
metal(2, n1_high)
metal(2, (mp1["d"][2] - 0.2, mp1["d"][1], n1_high[2], mp1["d"][3]))
metal(2, (n1_high[0], mp2["g"]["left"][1], mp2["d"][0] - 0.3, mp2["g"]["left"][3]))
vias(1, (mp2["g"]["left"][0] + 0.05, mp2["g"]["left"][1], mp2["d"][0] - 0.3, mp2["g"]["left"][3]))

# n2: second stage's drains to the last stage's gates
n2_track = (105.6, YP + 21.0, mp2["d"][2], YP + 21.6)
metal(3, n2_track)
n2_riser = (105.6, mn2["d"][1], 106.4, n2_drop[3])
stack((105.6, mn2["d"][1], 106.4, mn2["d"][3]), 2, 3)
metal(3, n2_riser)
vias(3, (105.6, n2_drop[3] - 0.8, 106.4, n2_drop[3]))
metal(4, (n2_drop[0], n2_drop[3] - 0.8, 106.4, n2_drop[3]))
n2_right = (mp2["d"][0], n2_track[1], mp2["d"][2], mp2["d"][3])
metal(3, n2_right)
vias(2, mp2["d"])

# r2: MN3 and MP3 to MK2's gate
r2_track = (mn3["d"][2] - 0.8, YP + 22.4, mp3["d"][0] + 0.8, YP + 23.0)
metal(3, r2_track)
for device in (mn3, mp3):
    edge = device["d"][2] - 0.8 if device is mn3 else device["d"][0]
    metal(3, (edge, r2_track[1], edge + 0.8, device["d"][3]))
    vias(2, (edge, device["d"][1], edge + 0.8, device["d"][3]))
r2_gate = (mk2["g"]["left"][0] + 0.1, mk2["g"]["left"][1], mk2["g"]["left"][0] + 0.9, r2_track[3])
stack((r2_gate[0], r2_gate[1], r2_gate[2], mk2["g"]["left"][3]), 1, 4)
metal(4, r2_gate)
vias(3, (r2_gate[0], r2_track[1], r2_gate[2], r2_track[3]))

# y: MN3's and MP3's gates from C2's riser
y_mn3 = (mn3["g"]["left"][0] + 0.1, mn3["g"]["left"][1], mn3["g"]["left"][0] + 1.0, mn3["g"]["left"][3])
stack(y_mn3, 1, 4)
metal(4, (y_mn3[0], y_mn3[1], y_stack[0] + 0.5, y_mn3[3]))
y_mp3 = (mp3["g"]["left"][0] + 0.05, mp3["g"]["left"][1], mp3["g"]["left"][0] + 0.9, mp3["g"]["left"][3])
stack(y_mp3, 1, 4)
metal(4, (y_stack[2] - 0.5, y_mp3[1], y_mp3[2], y_mp3[3]))
# C2's riser is TopMetal1 alone up here
stack((y_stack[0], y_mn3[1] - 0.2, y_stack[2], y_mp3[3] + 0.2), 4, 6)

# k and f to MRF: k up from MR's drain on Metal4, f from CF's bottom plate on Metal5
vias(3, mr["d"])
metal(4, mr["d"])
k_riser = (mr["d"][0] + 0.3, mr["d"][1], mr["d"][0] + 1.1, YP + 21.8)
metal(4, k_riser)
stack((mrf["d"][0], mrf["d"][1], mrf["d"][2], mrf["d"][3]), 2, 4)
metal(4, (k_riser[0], YP + 21.0, mrf["d"][2], YP + 21.8))
metal(4, (mrf["d"][0], mrf["d"][1], mrf["d"][2], YP + 21.8))
f_gate = (cf_bottom[2] - 0.3, mrf["g"]["left"][1], mrf["g"]["left"][0] + 1.0, mrf["g"]["left"][3])
stack(f_gate, 1, 5)
metal(5, (f_gate[0], f_drop[3] - 0.4, f_gate[2], f_gate[3]))

# RT right of C2, from the vdd drop to C2's top plate
rt_low, rt_high = resistor("RT", 157.0, YP + 40.0)
rt_y = (156.0, YP + 36.0, 158.2, rt_low[3])
metal(1, rt_y)
stack((rt_y[0], rt_y[1], rt_y[2], YP + 38.4), 1, 6)
metal(6, (c2_top[2] - 0.6, rt_y[1], rt_y[2], YP + 38.4))
rt_vdd = (160.0, YP + 34.0, 162.2, rt_high[3])
metal(1, rt_vdd)
stack((rt_vdd[0], rt_vdd[1], rt_vdd[2], YP + 36.2), 1, 7)
metal(7, (vdd_east[0], YP + 34.0, rt_vdd[2], YP + 36.2))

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
n_db = DEVICES["DB"]["count"]
# The pad joins the bar between D_B and D_T: each group then has the shortest bar to its half of the
# pulses (NS and ND through D_B, PS and PD through D_T).
tap_y = (ring_db[-1] + CELL_H + ring_dt[0]) / 2
rfin_tap = (rfin_bar[0], tap_y - 1.0, rfin_bar[2], tap_y + 1.0)


# ports, each label on a pin shape; the esd nets are labelled at the diodes' end of their straps
label(7, "rfin", rfin_tap)
label(6, "vdd", esd["vdd"][len(esd["vdd"]) // 2][0])
label(7, "vss", esd["vss"][-1][0])
for name in ("g", "s", "d", "rfout", "iref", "g1"):
    label(6, name, ports[name])
label(2, "vddc", ports["vddc"])
label(2, "gc", (50.0, YC - 1.5, 54.0, YC - 0.5))
label(2, "vg1", (ports["vg1"][0], ports["vg1"][1] + 12.0, ports["vg1"][2], ports["vg1"][1] + 14.0))
label(3, "vg2", ports["vg2"])
label(3, "x", (cx_line[0] + 5.0, cx_line[1], cx_line[0] + 9.0, cx_line[3]))
label(4, "y", (y_line[0] + 12.0, y_line[1], y_line[0] + 16.0, y_line[3]))
label(3, "r", (r_line[0] + 3.0, r_line[1], r_line[0] + 7.0, r_line[3]))
label(3, "k", (k_line[0] + 2.5, k_line[1], k_line[0] + 5.5, k_line[3]))
label(5, "f", (f_drop[0], f_drop[1] + 3.0, f_drop[2], f_drop[1] + 7.0))

# strap ends: the ports where core has them, the diodes' pins and the clamp's buses
label(7, "rfin", rfin_tap, straps)
label(6, "vdd", esd["vdd"][len(esd["vdd"]) // 2][0], straps)
label(7, "vss", esd["vss"][-1][0], straps)
# a diode's comb meets its spine at every finger, so each finger carries a label of the pin
rails = {"DT": iter(esd["vdd"]), "DB": iter(esd["vss"])}
for (kind, y), (pad, _) in zip(esd["ring"], esd["pad"]):
    cell = DEVICES[kind]["cell"]
    for y0, y1 in PAD_FINGERS[cell]:
        label(2, "rfin_dt" if kind == "DT" else "rfin_db", (pad[0], y + y0, pad[2], y + y1), straps)
    rail = next(rails[kind])[0]
    for y0, y1 in RAIL_FINGERS[cell]:
        label(2, "vdd_esd" if kind == "DT" else "vss_esd", (rail[0], y + y0, rail[2], y + y1), straps)
for box, _ in d_boxes:
    label(2, "vdd_clamp", box, straps)
for box, _ in s_boxes:
    label(1, "vss_clamp", box, straps)

# ends of the input view: the ports, M2's drain and Cdc's end of the g strap
for name in ("g1", "s", "d", "g"):
    label(6, name, ports[name], inputs)
label(3, "vg2", ports["vg2"], inputs)
label(3, "xc", ports["xc"], inputs)
label(5, "g_cdc", ports["g_cdc"], inputs)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
library.write_gds(OUT)
strap_library.write_gds(OUT_STRAPS)
input_library.write_gds(OUT_INPUT)


def esd_path():
    dt_pads = esd["pad"][n_db:]
    bar_r = SHEET[7] / RFIN_BAR_W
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
        ("pad bar to the five D_T (TopMetal2)",
         strap(lambda y: bar_r, [(tap_y, 1.0)], [(centre(b), 1.0 / n_dt) for b, _ in dt_pads], 0, 300)),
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


def db_path():
    db_pads = esd["pad"][:n_db]
    return [
        ("pad bar to the three D_B (TopMetal2)",
         strap(lambda y: SHEET[7] / RFIN_BAR_W, [(centre(b), 1.0 / n_db) for b, _ in db_pads], [(tap_y, 1.0)], -200, 300)),
        ("D_B pad stacks (Via2 to TopVia2)", parallel([stack_resistance(c, (2, 3, 4, 5, 6)) for _, c in db_pads])),
        ("D_B vss stacks (Via2 to TopVia2)", parallel([stack_resistance(c, (2, 3, 4, 5, 6)) for _, c in esd["vss"]])),
    ]


if "--resistance" in sys.argv:
    for title, path in (("esd path in all", esd_path()), ("D_B path in all", db_path())):
        for name, value in path:
            print(f"{name:52s} {1000 * value:7.1f} mohm")
        print(f"{title:52s} {1000 * sum(v for _, v in path):7.1f} mohm")
    for name, value in input_stage.paths(geometry):
        print(f"{name:52s} {1000 * value:7.1f} mohm")

