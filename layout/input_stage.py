"""The input pair, its replica bias and their capacitors, right of the clamp."""
from draw import (CELLS, CONT, DEVICES, GATPOLY, L_GATE, NWELL, capacitor, grow, input_view, metal, mos, place,
                  rect, resistor, rf_mos, stack, taps, vias)

# guard ring: left taps at XK, right taps at XR, from YK up
XK, YK, XR = 57.0, 2.0, 128.0
RING_H = 20.0
# M1's active starts at Y1; M2's sits on M1's drain bus
Y1 = YK + 6.0
# Cdc right of the ring, g at its right edge; d and rfout at the right edge above it
X_CDC, Y_CDC = 134.0, 1.5
# Cdc is one or more kit capacitors side by side, 2 um apart, since the PCell stops near 8 pF
CDC_COUNT = DEVICES["Cdc"].get("count", 1)
CDC_PITCH = DEVICES["Cdc"]["w"] + 2.0
X_EDGE = X_CDC + CDC_COUNT * CDC_PITCH + 10.0


def draw():
    ports = {}

    # guard ring
    taps(XK, YK, RING_H)
    taps(XR, YK, RING_H)
    taps(XK + 1.0, YK, XR - XK - 1.0, horizontal=True)
    taps(XK + 1.0, YK + RING_H - 1.0, XR - XK - 1.0, horizontal=True)

    # input row: replica (4 fingers) beside M1 (120), same finger and neighbours, dummies at both ends
    x_mr1 = XK + 4.0
    mr1 = rf_mos("MR1", x_mr1, Y1, upper=False)
    x_m1 = x_mr1 + mr1["width"] + 0.27
    with input_view():
        m1 = rf_mos("M1", x_m1, Y1)
    wf1 = DEVICES["M1"]["wf"]
    dummies = [x_mr1 - 0.2, x_mr1 + mr1["width"] + 0.07, x_m1 + m1["width"] + 0.07]
    # dummy gates tied below the lower gate bars to the ring, since a floating net leaves the
    # extracted netlist without a DC solution
    tie = (Y1 - 1.75, Y1 - 1.5)
    for x in dummies:
        rect(GATPOLY, x, tie[0], x + L_GATE, Y1 + wf1 + 0.18)
    rect(GATPOLY, dummies[0], tie[0], dummies[-1] + L_GATE, tie[1])
    rect(GATPOLY, XK + 1.3, tie[0] - 0.1, dummies[0] + L_GATE, tie[1] + 0.1)
    rect(CONT, XK + 1.4, tie[0], XK + 1.56, tie[0] + 0.16)
    metal(1, (XK + 0.5, tie[0] - 0.1, XK + 1.7, tie[1] + 0.1))

    # cascode row: replica cascode (2 fingers) above the replica, M2 (64) centred over M1
    y2 = Y1 + wf1 + 5.2
    mr2 = rf_mos("MR2", x_mr1, y2, upper=False)
    x_m2 = x_m1 + (m1["width"] - 0.3 - 0.51 * DEVICES["M2"]["ng"]) / 2
    with input_view():
        m2 = rf_mos("M2", x_m2, y2, drain_bus=1.7)
        # cascode node: M1's drain bus is M2's source bus, strapped on Metal3
        stack(m1["d"], 2, 3)
        ports["xc"] = m1["d"]
    stack(mr1["d"], 2, 3)

    # gate: TopMetal1 over M1's Metal5 plate, joined to Cdc's top plate, which is g1
    plates = [capacitor("Cdc", X_CDC + k * CDC_PITCH, Y_CDC) for k in range(CDC_COUNT)]
    for (top_a, bottom_a), (top_b, bottom_b) in zip(plates, plates[1:]):
        metal(5, (bottom_a[2] - 0.3, bottom_a[1], bottom_b[0] + 0.3, bottom_a[3]))
        metal(6, (top_a[2] - 1.0, top_a[1], top_b[0] + 1.0, top_a[3]))
    cdc_top, cdc_bottom = plates[0][0], plates[-1][1]
    cdc_right = plates[-1][0]
    plate = m1["plate"]
    counts = {}
    with input_view():
        counts["plate"] = stack(plate, 5, 6)
        link = (plate[2] - 1.0, plate[1], cdc_top[0] + 2.0, plate[3])
        metal(6, link)
        metal(6, (XR + 1.5, Y_CDC + 3.0, cdc_top[0] + 2.0, Y_CDC + 14.0))
        ports["g1"] = (cdc_top[0], Y_CDC + 3.0, cdc_top[0] + 2.0, Y_CDC + 14.0)

    # source: Metal2 to Metal5 over the bus, a Metal5 tab to TopMetal1 and 2 at the cell's lower edge
    with input_view():
        counts["s_strap"] = stack(m1["s"], 2, 5)
        middle = (m1["s"][0] + m1["s"][2]) / 2
        s_pad = (middle - 10.0, 0.0, middle + 10.0, Y1 - 2.6)
        metal(5, (s_pad[0], 0.0, s_pad[2], m1["s"][3]))
        counts["s_pad"] = stack(s_pad, 5, 7)
        ports["s"] = s_pad

    # drain: Metal2 to TopMetal1 over the bus, then TopMetal1 and 2 to the right edge above Cdc
    d_bus = m2["d"]
    d_riser = (d_bus[2] - 5.0, d_bus[1], d_bus[2], d_bus[3])
    y_d = Y_CDC + DEVICES["Cdc"]["l"] + 4.5
    d_route = (d_riser[0], y_d, X_EDGE - 8.0, y_d + 5.0)
    with input_view():
        counts["d_strap"] = stack(d_bus, 2, 6)
        metal(6, (d_riser[0], d_bus[1], d_riser[2], d_route[3]))
        metal(7, (d_riser[0], d_bus[3] + 1.0, d_riser[2], d_route[3]))
        vias(6, (d_riser[0], d_bus[3] + 1.0, d_riser[2], y_d - 0.2))
        metal(6, d_route)
        metal(7, d_route)
        vias(6, d_route)
        ports["d"] = (d_route[2] - 6.0, d_route[1], d_route[2], d_route[3])

    # Cout at the right edge: top plate d, bottom plate rfout, out to the edge on both top metals
    cout_top, cout_bottom = capacitor("Cout", X_EDGE - 20.0, y_d + 10.0)
    metal(7, (cout_top[0], y_d, cout_top[2], cout_top[3]))
    vias(6, (cout_top[0], y_d + 8.0, cout_top[2], cout_top[3]))
    metal(6, (cout_top[0], y_d + 4.0, cout_top[2], cout_top[1] + 1.0))
    rfout_pad = (X_EDGE - 6.0, cout_bottom[1] + 2.0, X_EDGE, cout_bottom[3] - 2.0)
    metal(5, (cout_bottom[2] - 0.3, rfout_pad[1], rfout_pad[2], rfout_pad[3]))
    stack(rfout_pad, 5, 7)
    ports["rfout"] = rfout_pad

    # g: Cdc's bottom plate to the right edge on both top metals
    g_pad = (cdc_right[2] + 2.2, Y_CDC + 1.0, X_EDGE, Y_CDC + 12.0)
    with input_view():
        metal(5, (cdc_bottom[2] - 0.3, g_pad[1], g_pad[2], g_pad[3]))
        stack(g_pad, 5, 7)
        ports["g"] = g_pad
        ports["g_cdc"] = (cdc_bottom[2] - 0.3, g_pad[1], cdc_bottom[2] + 0.5, g_pad[3])

    # cascode gate: M2's plate, the replica's islands and Cg2's top plate
    cg2_top, cg2_bottom = capacitor("Cg2", XK + 2.0, YK + RING_H + 2.5)
    with input_view():
        # over the replica's islands, then on Metal5 to M2's plate
        vg2_column = (x_mr1 + 3.0, m2["plate"][1], x_mr1 + 5.0, 39.6)
        metal(3, (mr2["plate"][0], m2["plate"][1], vg2_column[2], m2["plate"][3]))
        metal(3, vg2_column)
        stack((vg2_column[0], m2["plate"][1], vg2_column[2], m2["plate"][3]), 3, 5)
        metal(5, (vg2_column[0], m2["plate"][1], m2["plate"][0] + 0.5, m2["plate"][3]))
        vg2_stack = (x_mr1 + 3.0, YK + RING_H - 0.1, x_mr1 + 13.0, cg2_bottom[1] - 0.4)
        stack(vg2_stack, 3, 6)
        metal(6, (vg2_stack[0], vg2_stack[1], vg2_stack[2], cg2_top[1] + 1.0))
        ports["vg2"] = vg2_stack

    # Cf beside Cg2 on one vss plate, both top plates on vg2
    cf_top, cf_bottom = capacitor("Cf", XK + 2.0, cg2_bottom[3] + 1.5)
    metal(5, (cf_bottom[0], cg2_bottom[3] - 0.3, cf_bottom[2], cf_bottom[1] + 0.3))
    metal(6, (cf_top[0] + 1.0, cg2_top[3] - 1.0, cf_top[2] - 1.0, cf_top[1] + 1.0))
    vss_tab = (XK - 6.0, cg2_bottom[1] + 20.0, cg2_bottom[0] + 0.3, cg2_bottom[1] + 32.0)
    metal(5, vss_tab)
    vias(5, (vss_tab[0], vss_tab[1], vss_tab[0] + 2.5, vss_tab[3]))

    # ring to the vss plate on TopMetal1, above the gate lines that leave the ring on Metal3 and 4
    ring_tie = (XK, Y1 + 3.2, XK + 1.0, Y1 + 9.0)
    stack(ring_tie, 1, 5)
    metal(5, (XK - 6.0, ring_tie[1], ring_tie[2], ring_tie[3]))
    vias(5, (XK - 6.0, ring_tie[1], XK - 3.5, ring_tie[3]))

    # replica source: Rs1 under the vss plate, left of the ring
    rs1_low, rs1_high = resistor("Rs1", 24.0, 5.4)
    metal(2, (rs1_low[0] + 16.0, mr1["s"][1], mr1["s"][2], mr1["s"][3]))
    vias(1, (rs1_low[0] + 16.0, rs1_low[1], rs1_low[2], rs1_low[3]))
    metal(1, (rs1_high[0] + 1.0, rs1_high[1], rs1_high[0] + 7.0, 10.0))
    stack((rs1_high[0] + 1.0, 7.4, rs1_high[0] + 7.0, 10.0), 1, 6)

    # vg1: the replica's gate plate, west to RB, Rv1 and the bias pMOS
    vg1_column = (XK - 1.4, mr1["plate"][1], XK - 0.7, 37.9)
    metal(3, (vg1_column[0], mr1["plate"][1], mr1["plate"][2], mr1["plate"][3]))
    metal(2, vg1_column)
    vias(2, (vg1_column[0], mr1["plate"][1], vg1_column[2], mr1["plate"][3]))
    rb_low, rb_high = resistor("RB", XK - 3.0, 13.0)
    rv1_low, rv1_high = resistor("Rv1", XK - 5.0, 9.0)
    stack(grow(rb_high, 0.06), 1, 2)
    metal(2, (rb_high[0] - 0.06, rb_high[1] - 0.06, vg1_column[2], rb_high[3] + 0.4))
    stack(grow(rv1_low, 0.06), 1, 2)
    metal(2, (rv1_low[0] - 0.06, rv1_low[1] - 0.06, vg1_column[2], rv1_low[3] + 0.4))

    # RB's g1 end on Metal4 to M1's gate plates
    stack(grow(rb_low, 0.06), 1, 4)
    metal(4, (rb_low[0] - 0.06, plate[1], rb_low[2] + 0.06, rb_low[3] + 0.06))
    metal(4, (rb_low[0] - 0.06, plate[1], plate[0] + 1.1, plate[3]))

    # iref: the replica cascode's drain to Rv1's top and down to the lower edge on Metal5
    iref_line = (rv1_high[0] - 0.06, mr2["d"][1], mr2["d"][2], mr2["d"][3])
    metal(3, iref_line)
    vias(2, mr2["d"])
    stack(grow(rv1_high, 0.06), 1, 3)
    metal(3, (rv1_high[0] - 0.06, rv1_high[1] - 0.06, rv1_high[2] + 0.06, iref_line[3]))
    iref_pad = (XK + 2.0, 0.0, XK + 6.0, Y1 - 3.5)
    iref_column = (XK + 2.5, iref_pad[1], XK + 3.5, iref_line[3])
    stack((iref_column[0], iref_line[1], iref_column[2], iref_line[3]), 3, 5)
    metal(5, iref_column)
    stack(iref_pad, 5, 7)
    ports["iref"] = iref_pad
    ports["vg1"] = vg1_column

    # Rpd: the pad's DC path, from g to the ring's right side
    rpd_low, rpd_high = resistor("Rpd", XR + 2.8, YK + RING_H + 3.0)
    metal(1, (XR + 0.2, YK + RING_H - 4.0, rpd_low[2], rpd_low[3]))
    stack(grow(rpd_high, 0.1), 1, 5)
    plate = plates[0][1]
    metal(5, (rpd_high[0] - 0.1, min(rpd_high[1] - 0.1, plate[3] - 1.0), plate[0] + 0.3, rpd_high[3] + 0.1))

    # bias pMOS (MB), its foot (MBF) and Rp left of the ring, under the vss plate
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
    # foot (MBF) above, flipped so that its drain bus meets MB's
    y_foot = mb["d"][3] + 1.2 + DEVICES["MBF"]["wf"] + 0.8
    foot = mos("MBF", 44.0, y_foot, gate_pads=("left",), mirror=True)
    metal(2, (mb["d"][0], mb["d"][1], mb["d"][2], foot["d"][3]))
    # its source and ptap up to the vss plate
    foot_tap = 47.0
    place(CELLS["tap_unit"], foot_tap, y_foot - 5.0)
    metal(1, (foot["s"][0], foot["s"][1], foot_tap + 1.0, foot["s"][3]))
    metal(1, (foot_tap, y_foot - 4.9, foot_tap + 1.0, foot["s"][3]))
    stack((foot["s"][0] - 0.4, foot["s"][1], foot["s"][2] + 0.7, foot["s"][1] + 2.5), 1, 6)

    # both gates to vg1, under the pMOS
    vg1_west = (41.5, 36.0, vg1_column[2], 36.7)
    metal(2, vg1_west)
    metal(2, (41.5, vg1_west[1], 42.1, foot["g"]["left"][3]))
    for pad in (mb["g"]["left"], foot["g"]["left"]):
        metal(1, (41.5, pad[1], pad[2], pad[3]))
        vias(1, (41.5, pad[1], 42.1, pad[3]))

    rp_low, rp_high = resistor("Rp", 40.0, 45.0)
    stack(grow(rp_low, 0.1), 1, 3)
    metal(3, (vg2_west[0], vg2_west[1], rp_low[2] + 0.1, rp_low[3] + 0.1))
    stack(grow(rp_high, 0.1), 1, 2)
    vddc_pad = (rp_high[0] - 0.9, rp_high[1] - 0.1, rp_high[2] + 0.9, rp_high[3] + 1.6)
    metal(2, vddc_pad)
    ports["vddc"] = vddc_pad

    # the input view's bulk: the ring's lower taps, labelled vss there
    ports["ring"] = (XK + 1.1, YK + 0.1, XK + 4.9, YK + 0.9)
    return ports, {"m1": m1, "m2": m2, "link": link, "d_route": d_route, "counts": counts}


# sheet resistance (ohm/sq) and one cut (ohm) as kpex takes them from the kit
SHEET = {"poly": 7.0, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018, 7: 0.011}
CUT = {"cont": 15.0, "diff": 17.0, 1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1}


def contacts(length):
    """the kit cell's contacts along a source or drain strip, 0.16 um at 0.34 um"""
    return int((length - 0.3) / 0.34) + 1


def sheet(levels, width):
    """ohm per um of a strap on several levels in parallel"""
    return 1.0 / sum(width / SHEET[level] for level in levels)


def paths(geometry):
    """the gate, source and drain paths of M1 and M2 estimated from the drawn geometry; a line
    fed at its middle and loaded evenly counts a third of each half, the two halves in parallel"""
    m1, m2, counts = geometry["m1"], geometry["m2"], geometry["counts"]
    out = []
    for name, device, port in (("M1 gate, g1 to its 120 gates", m1, "g1"), ("M2 gate, vg2 to its 64 gates", m2, "vg2")):
        wf, ng, cuts = device["wf"], device["ng"], device["gate_vias"]
        # a finger contacted at both ends: R/12 of its poly
        poly = SHEET["poly"] * wf / L_GATE / 12 / ng
        parts = [poly, CUT["cont"] / (2 * ng), CUT[1] / cuts, CUT[2] / cuts]
        if port == "g1":
            plate = counts["plate"]
            link = geometry["link"]
            parts += [CUT[5] / plate[5],
                      SHEET[6] * (link[2] - link[0]) / (link[3] - link[1])]
        else:
            half = (device["plate"][2] - device["plate"][0]) / 2
            parts += [SHEET[3] * half / (device["plate"][3] - device["plate"][1])]
        out.append((name, sum(parts)))
    for name, device, strap, bus in (("M1 source, s to its 61 source strips", m1, "s_strap", "s"),
                                     ("M2 drain, d to its 32 drain strips", m2, "d_strap", "d")):
        wf, ng = device["wf"], device["ng"]
        strips = ng // 2 + (1 if bus == "s" else 0)
        per_strip = CUT["diff"] / contacts(wf) + CUT[1] / device["strip_vias"] + SHEET[2] * (wf / 2 + 2.0) / 0.28
        levels = (2, 3, 4, 5) if bus == "s" else (2, 3, 4, 5, 6)
        box = device[bus]
        half = (box[2] - box[0]) / 2
        along = sheet(levels, box[3] - box[1]) * half / 3 / 2
        cuts = counts[strap]
        parts = [per_strip / strips, along] + [CUT[level] / cuts[level] for level in cuts]
        if bus == "s":
            parts += [SHEET[5] * (box[3] - 0.0) / 20.0, CUT[5] / counts["s_pad"][5]]
        else:
            route = geometry["d_route"]
            parts += [sheet((6, 7), route[3] - route[1]) * (route[2] - route[0] + box[3] - box[1])]
        out.append((name, sum(parts)))
    return out
