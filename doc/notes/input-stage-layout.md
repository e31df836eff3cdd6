# Input stage: drawn for low gate resistance, and the gate wiring's capacitance

M1 is drawn as 120 fingers of 1.83 um (219.6 um, as before), M2 as 64 fingers of 2.5 um, and the
replica as four and two of those fingers in the same rows (`layout/input_stage.py`, device
routine `rf_mos` in `layout/draw.py`). Every gate finger is contacted at both ends. Beside every
second finger a via stack rises from each poly bar's Metal1 through a Metal2 to Metal4 island to
a Metal5 plate over the device, and TopMetal1 over that plate runs straight into Cdc's top plate,
which is g1. Sources leave on Metal2 from the lower half of their strips to a bus under the
lower gate bar, drains from the upper half to a bus over the upper bar, so the two never run
side by side, and both buses keep 1.2 um from the gate's islands.

The first draw of this stage, kept here because the figures moved by more than any row's margin,
put a Metal3 plate over the whole device and ran both source and drain strips on Metal2 over the
full finger. Its gate resistance was low, but kpex found 136 fF of wiring on g1 (51 fF to s and
39 fF to the cascode node, against 33 fF on the one-sided Metal1 bar of the previous core), and
on the transistors NFmin at tt rose from 1.42 dB (schematic) to 2.13 dB with S21 down by 2.4 dB.
Removing g1's extracted capacitors alone brought NFmin back to 1.72 dB, the input pair's
resistance alone to 2.03 dB, g's (Cdc's bottom plate) alone to 2.00 dB. The redraw above took g1
to 93 fF.

| drawn gate | r_g, g1 to the gates (kpex) | g1 wiring in the input view (kpex) |
|---|---|---|
| first draw: Metal3 plate over the device, 120 x 1.83 um, both ends | 0.58 ohm | 95.6 fF |
| present: islands and a Metal5 plate, 120 x 1.83 um, both ends | 0.63 ohm | 73.2 fF |
| the same, upper end contacted only | 1.47 ohm | 47.0 fF |
| the same, 90 x 2.44 um, both ends | 1.06 ohm | 59.3 fF |

The input view holds M1, M2 and the wiring of their nets without Cdc, RB and the rest of the
core, so its capacitances are lower than those of the whole cell: in the whole core's extraction
g1 holds 104 fF (34 fF to vss, 26 fF to s, 23 fF to the cascode node, 14 fF to g across Cdc's
two cells). With g1's extracted capacitors removed from that netlist, NFmin at tt reads 1.65 dB
against 1.94 dB and S21 16.19 dB against 14.58 dB (`signoff sim signoff/matchguard.toml
touchstone --corner tt`), so the gate wiring, not its resistance, is now the larger cost. The upper end alone and the
90-finger device each save capacitance but miss the 1 ohm the plan asks of r_g, so the stage
keeps 120 fingers contacted at both ends. About half of r_g is the four vias of each island
(36 ohm each, 119 islands), the rest the poly, which kpex takes from each contact to the middle
of the finger.

Figures: `python3 layout/core.py --resistance` for the hand sums, and kpex in resistance and in
capacitance mode on `build/gds/core_input.gds` for the rest, 2026-12-22.
