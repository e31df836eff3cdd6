# Drawn core: layout and ESD path resistance

`layout/core.py` draws the cell `core` of `circuit/core.sp` and writes `build/gds/core.gds`.
Every device is the kit's: the MOS, rppd, cap_cmim, ptap1 and ntap1 PCells are made one a call by
`layout/kit_cells.py` (run under a Python that has klayout, `$PYTHON_EXE` by default), and
diodevdd_4kv and diodevss_4kv are the fixed cells of `sg13g2_pr.gds`. The script places them and
joins them with rectangles and via arrays of its own. The size and count of every device are in
the table `DEVICES` at the top of the script, so a resized device is one edit there.

From the project's root, with the venv on PATH and PDK_ROOT set:

    python3 layout/core.py                 # build/gds/core.gds and core_straps.gds, about 1.5 s from scratch
    python3 layout/core.py --resistance    # the same, and the ESD path resistance below
    $PYTHON_EXE doc/plots/layout_png.py    # build/datasheet/core_layout.png; make datasheet puts it in doc/img

![core layout](../img/core_layout.png)

## Floorplan

The cell is 157.2 um wide and 272.5 um high (x from -2.2 to 155.0 um, y from 0 to 272.5 um;
signoff's area figure is 42,838 um²). The pad edge is on the left.

| block | place (um) | contents |
|---|---|---|
| pad bar | x -2.2 to 3.8, y 7.7 to 263.6 | rfin on TopMetal1 and TopMetal2, 6 um wide, over the pad stacks of all seven diodes |
| ESD column | x 2.5 to 16.8 | D_B (2 x diodevss_4kv) at y 0 to 76, D_T (5 x diodevdd_4kv) at y 78 to 271, 2 um apart |
| clamp MC | x 22 to 40, y 82 to 264.5 | 32 groups of 15 fingers in two columns and 16 rows, mirrored in pairs so that rows share 5 um drain and source buses; ptap ring around it |
| vdd straps | x 14.4 to 20.2 | TopMetal1 spine over the D_T's vdd stacks, with a TopMetal1 stripe over every drain bus; a rail at y 266.5 to 272.5 and a drop at x 50 to 55 feed the clamp's driver |
| vss straps | x 14.4 to 54 | TopMetal1 stripe over every source bus to a spine at x 41.7 to 47.7; two strips on each top metal from the clamp down over the D_B, slotted along the return current and bridged every 40 um; a rail at y 92 to 96 |
| cascode | x 56 to 98, y 6 to 31 | ptap ring around M1's row (dummy gate, MR1, dummy gate, M1, dummy gate) and M2's row (MR2, M2) on M1's drain bus; Rs1 under M1's row |
| beside the pair | | RB under the ring, Rv1 left of it, Cdc right of it, Cout over M2's drain, Cg2 and Cf above on one vss plate |
| bias pMOS | x 40 to 48, y 38 to 66 | MB (the bias cell's MP) with its own ntap on vg2, Rp beside it, under the vss plate |
| clamp driver | y 97 to 108, x 58 to 90 | MP with its ntap, MN, MK, MR and a ptap |
| timer row | y 97 to 108, x 97 to 151 | MS, MNR, a ptap, then MT, an ntap, MPR and MPF in one n-well |
| above the driver | x 57 to 96, y 112 to 185 | R1 (x 57.5), C1 and CF side by side at y 114, R3 and RF above C1 |
| hold timer | x 97 to 154, y 136 to 193 | C2; a TopMetal2 strip at x 146 to 154 brings vdd down from the rail to the timer's pMOS |

MR1 is two of M1's fingers, with M1's finger width and orientation, and a dummy gate on each side
at the distance that M1's end fingers see. MR2 is one of M2's 5 um fingers. The dummy gates are
0.54 um from the end gates instead of the 0.51 um pitch, because Gat.d keeps poly 0.07 um off the
active edge, and they are tied to the ring left of MR1, whose source bus is sr. Rs1 (30 um wide)
lies between the ring's bottom side and M1's source bus, from MR1's source to the ring. The clamp's 480
fingers are 32 groups with their own buses up to Metal5; the TopMetal1 stripes join them.

The long-channel devices (MT, MPR, MNR, MPF) are the kit's single-finger PCells with the
netlist's l, wired by the same helper as the short ones. R1, R3 and RF are bent PCells (b = 3,
four legs) drawn with the netlist's l, which the kit's model takes as one leg's length, so LVS
reads the netlist's size. Both ends of a bent resistor are at its foot.

## Ports

Each port is a text on the metal's label layer over a datatype 2 rectangle of the same size. The
ESD nets are labelled at the diodes' end of their straps, because the diodes do not enter kpex's
resistor network.

| port | layer | place |
|---|---|---|
| rfin | TopMetal1 | pad bar over the middle D_T's pad stack |
| vdd | TopMetal1 | vdd spine over the middle D_T's vdd stack |
| vss | TopMetal2 | over the upper D_B's vss stack |
| g | TopMetal1 | Cdc's top plate |
| s | Metal1 | M1's source bus |
| d | Metal2 | M2's drain bus |
| rfout | Metal5 | tab on Cout's bottom plate |
| vddc | Metal2 | Rp's top end |
| iref | Metal2 | column from Rv1 to MR2's drain |
| g1 | Metal5 | strap from M1's gate to Cdc |
| gc | Metal2 | the clamp's gate line below the array |
| vg1 | Metal2 | column from MR1's gate to RB and Rv1 |
| vg2 | Metal3 | column from the MR2 and M2 gates to Cg2 |
| x | Metal3 | line from MP's gate to MK's drain |
| y | Metal4 | line over the timer row |
| r | Metal3 | line from MR's gate to MPF's gate |
| k | Metal3 | line from MK's source to MR's drain |
| f | Metal5 | drop from CF's bottom plate to MS's gate |

## ESD path resistance

The budget is 0.15 ohm for the pad-to-D_T strap, the vdd strap from D_T to the clamp and the vss
return. `python3 layout/core.py --resistance` sums it from the drawn geometry with TopMetal1 at
18 mohm/sq, TopMetal2 at 11 mohm/sq, 9 ohm for each Via1 to Via4, 2.2 ohm for each TopVia1 and
1.1 ohm for each TopVia2 (the kit's parasitics file). Parallel via stacks share the current. A
strap along the column is taken as a line whose current enters and leaves where the diodes, the
clamp's buses and the label are, and its resistance is the one that dissipates the same power.

| part | mohm |
|---|---|
| pad bar from the rfin label to the five D_T | 17.8 |
| D_T pad stacks, Via2 to TopVia1 | 23.0 |
| D_T vdd stacks, Via2 to TopVia1 | 16.8 |
| vdd spine along the D_T | 2.6 |
| vdd stripes over the clamp | 3.5 |
| clamp drain stacks, TopVia1 to Via2 | 14.0 |
| clamp drain Via1 | 2.9 |
| clamp source stacks, Via1 to TopVia1 | 17.6 |
| source stripes to TopMetal2 | 8.6 |
| vss return to the label at D_B | 21.1 |
| in all | 127.9 |

The metal inside the kit's cells and the clamp's fingers belongs to the devices and is not
counted. The pad bar's part assumes the pad current enters at the rfin label; a pad that abuts the
bar along the column feeds each D_T directly.

kpex's resistance mode on the strap view agrees within a few percent: 50.1 mohm from rfin to the
D_T's pad pins, 36.7 mohm from the D_T's vdd pins to the clamp's drain buses and 43.4 mohm from
the clamp's source buses to vss, 130.2 mohm in all (`kpex extract --pdk ihp-sg13g2 --gds
build/gds/core_straps.gds --cell core_straps --2.5D --threads 1 --mode R`, 47 s, 12,300
resistors; the figures are the network's resistance between the labels, solved once in a scratch
folder).
From the D_B's vss pins to vss it gives 50.2 mohm.

## Strap view

`build/gds/core_straps.gds` holds the cell `core_straps`: the same shapes as the core for the pad
bar, the diodes' stacks, the vdd spine and stripes, the clamp's bus stacks and the vss straps, and
no device. Its labels, each on a datatype 2 pin, are the strap ends that layout/pexmerge.py
expects.

| label | layer | place |
|---|---|---|
| rfin, vdd, vss | TopMetal1, TopMetal1, TopMetal2 | where core has its port |
| rfin_esd | Metal2 | every finger of every diode's pad comb, on the pad spine |
| vdd_esd | Metal2 | every finger of every D_T's vdd comb, on its spine |
| vss_esd | Metal2 | every finger of every D_B's vss comb, on its spine |
| vdd_clamp | Metal2 | each of the clamp's 16 drain buses |
| vss_clamp | Metal1 | each of the clamp's 18 source buses |

kpex joins the labels of one name into one node, so a label on every finger of a comb stands for
the diode's pin along its whole spine; a single label per spine added 10 to 20 mohm of spreading
in the spine's Metal2 that the diode does not see.

## Wiring capacitance

kpex in capacitance mode on the whole core (`kpex extract --pdk ihp-sg13g2 --gds
build/gds/core.gds --schematic circuit/core.sp --cell core --2.5D --threads 1 --blackbox True`,
1 min 35 s, the first of the two runs of `python3 layout/extract.py`) gives these wiring capacitances, each the sum of a net's coupling capacitors.

| net | fF | estimate in circuit/matchguard.sp |
|---|---|---|
| rfin | 225.2 | 40 (with the bond pad, which is not in core) |
| g | 5.5 | 10 |
| g1 | 29.3 | none (mostly Cdc's bottom plate to the substrate) |
| s | 25.9 | 15 |
| d | 23.5 | 15 |
| rfout | 4.3 | 40 (with the output pad) |
| vg2 | 34.0 | none |
| gc | 355.5 | none |

Of rfin's 225 fF, 112 fF is to vdd and 114 fF to vss. The extraction keeps all seven cap_cmim
(Cdc, Cout, Cg2, Cf, C1, C2, CF) as devices. On a cell holding one diodevdd_4kv,
the kit's cell alone carries 22 fF on its pad pins, and the pad and vdd stacks and the bar of
this layout add about 10 fF to that. Seven diode cells therefore hold about 150 fF before any
strap, while the pad net's 450 fF budget leaves 450 - 347 = 103 fF for all of its metal.

Two trade-offs were taken towards the pad net. The bar is 6 um wide (each um costs about 1.6 fF
and saves about 1.5 mohm), and Via2 to Via4 stay on the vdd comb's spine, since vias on its
fingers saved 6 mohm for 18 fF. `RFIN_BAR_W` sets the bar.

## Sign-off

`signoff run signoff/core.toml --only drc,lvs` gives zero DRC errors (the kit's KLayout deck with
its maximal rules) and an LVS match (the kit's KLayout deck, which extracts the ESD cells). The
whole configuration stops at pex and the esd_ps row until `extracted` names the project's own
netlist. `benches/core_esd_ps.sp` is core with the three coils and no decap; on the schematic it
gives vgs_peak_v = 2.69 V at tt (`signoff sim signoff/core.toml esd_ps --corner tt --schematic`).
The LVS match needs the cell's `ports` in signoff/core.toml to be the .subckt line of
circuit/core.sp, with x, y, r, k and f, or signoff stops at core/port_order.

The row was also run on an extracted core: kpex's capacitance of the whole cell
(`--blackbox True`) joined with kpex's resistance of the strap view by layout/pexmerge.py, in a
scratch copy of the project with `extracted` set (`signoff sim signoff/core.toml esd_ps --corner C
--samples 0`). Two changes to the merge were needed there: MK, whose gate is gc, is left where it
is instead of being taken for a clamp finger, and the strap network was reduced to its eight ends
(exact for a network of resistors alone), which gave the same figures at tt in 1 min 9 s against
13 min 46 s with kpex's 12,300 resistors.

On the present layout the row was run on `build/extract/core.spice` from `python3
layout/extract.py`, with a copy of signoff/core.toml under build/ whose `ports`, `extracted` and
bench carry the five clamp ports (x, y, r, k, f), because `benches/core_esd_ps.sp` still
instantiates core with 13 ports (`signoff sim build/core_ports.toml esd_ps --corner C --samples 0`,
1 min 15 s a corner).

| corner | vgs_peak_v | pad_peak_v | rail_peak_v |
|---|---|---|---|
| tt | 2.75 | 3.52 | 1.36 |
| ss_hot | 2.94 | 3.66 | 1.54 |
| ss_cold | 2.92 | 3.65 | 1.44 |
| ff_cold | 2.61 | 3.45 | 1.24 |
| ff_hot | 2.59 | 3.41 | 1.29 |

On the schematic the row reads 2.69 V at tt.

Two layout faults are kept as patches. `tests/faults/core_vg_swap.patch` exchanges vg1 and vg2
where the bias meets the cascode and fails LVS (the [[fault]] core_vg_swap).
`tests/faults/core_narrow_strap.patch` joins the D_T to the clamp through one Metal1 strap, 5 um
wide and 60 um long, and passes DRC and LVS. The strap is drawn into the strap view as well: the
sum above then reads 2.25 ohm, of which the strap is 1.32 ohm, and kpex gives 2.35 ohm from the
D_T's vdd pins to the clamp. Extracted the same way, the faulted core reads vgs_peak_v = 4.24 V at
tt, so core_esd_ps fails as it must.

## Failures and fixes

| failure | cause | fix |
|---|---|---|
| V2.a and TV1.a on whole via arrays | each via edge was rounded to the grid on its own, so some vias came out 0.185 or 0.195 um | the array origin is snapped and vias are exact multiples from it |
| V1.a and V1.b in the clamp's middle gap | the gate pads of both columns overlap there, and both drew Via1 | the middle gate line takes its vias from the right column's pads only |
| LVS found Rb 40 um long | RB and Rb gave the same PCell name (`rb_rppd`), so Rb's cell was RB's | PCell names keep the device name's case |
| xr shorted to vg1 | MR1's gate pad reached MR2's source bus above it | the replica's gate pad is lower (`pad_top`) |
| gc shorted to cx | the cx tap on MP's gate pad touched MP's drain bus | the tap sits at the pad's outer end and the gc column moved out |
| Slt.c on TopMetal1 and TopMetal2 | plates over 30 um wide need slits | vss is two strips on each top metal |
| vdd shorted to vss | with 5 um buses the clamp grew under the vdd rail and the ring's tie reached it | the rail is placed from the clamp's top, and the tie stops below it |
| kpex kept two of the six cap_cmim and made ideal capacitors of the rest | Metal5 drawn onto a bottom plate reached over the MIM, which splits the plate in kpex's hierarchical LVS ("btmmetal is 3, should be 1") | Metal5 added to a bottom plate stays in its 0.6 um margin |
| the extracted core had no DC solution (singular matrix at three nets) | the dummy gates were floating poly | the dummy gates are joined below the row and tied to vss |
| kpex read 83 mohm for the vss return against 48 by hand | the vss plate's slots ran across the return current, and its two strips met only through TopVia2 | the slots run along the current, with bridges every 40 um and TopVia2 over the D_B (43 mohm) |
| V1.b1 to V4.b1 on the 1.7 x 1.9 um stacks at R3 and RF | a box too narrow for the array spacing took the plain 0.22 um spacing, which then fitted four vias each way | such an array is cut to three in its narrower direction |
| TV1.a and TV1.b under C1's and C2's vss tabs | the tabs' TopVia1 arrays overlapped those of MN's and MNR's source stacks and merged | the tabs reach the vss rail through those stacks and have no TopVia1 of their own |
| LU.a on MT | the timer's ntap at the well's far end was 24 um from MT's left end | the ntap sits between MT and MPR |
