# Drawn core: layout and ESD path resistance

`layout/core.py` draws the cell `core` of `circuit/core.sp` and writes `build/gds/core.gds`; it
draws the ESD column, the clamp and its driver and places the ports, `layout/input_stage.py`
draws M1, M2, the replica bias and their capacitors (doc/notes/input-stage-layout.md), and
`layout/draw.py` holds the drawing primitives, the kit's device cells and the transistor routines.
Every device is the kit's: the MOS, rppd, cap_cmim, ptap1 and ntap1 PCells are made one a call by
`layout/kit_cells.py` (run under a Python that has klayout, `$PYTHON_EXE` by default), and
diodevdd_4kv and diodevss_4kv are the fixed cells of `sg13g2_pr.gds`. The script places them and
joins them with rectangles and via arrays of its own. The size and count of every device are in
the table `DEVICES` in layout/draw.py, so a resized device is one edit there.

From the project's root, with the venv on PATH and PDK_ROOT set:

    python3 layout/core.py                 # build/gds/core.gds, core_straps.gds and core_input.gds, about 1.5 s
    python3 layout/core.py --resistance    # the same, and the ESD path resistance below
    $PYTHON_EXE doc/plots/layout_png.py    # build/datasheet/core_layout.png; make datasheet puts it in doc/img

![core layout](../img/core_layout.png)

## Floorplan

The cell is 269.2 um wide and 272.5 um high (x from -2.2 to 267.0 um, y from 0 to 272.5 um;
73,358 um² from its bounding box). The pad edge is on the left.
The third D_B of the 2.67 A rows sits below y = 0 and the pad bar grew to the left, so the cell
is now 273.2 by 311.6 um (85,117 um², x from -6.2 and y from -39.05 um; doc/notes/esd-4kv-network.md).

| block | place (um) | contents |
|---|---|---|
| pad bar | x -2.2 to 3.8, y 7.7 to 263.6 | rfin on TopMetal2, 6 um wide, over the pad stacks of all seven diodes |
| ESD column | x 2.5 to 16.8 | D_B (2 x diodevss_4kv) at y 0 to 76, D_T (5 x diodevdd_4kv) at y 78 to 271, 2 um apart |
| clamp MC | x 22 to 40, y 82 to 264.5 | 32 groups of 15 fingers in two columns and 16 rows, mirrored in pairs so that rows share 5 um drain and source buses; ptap ring around it |
| vdd straps | x 14.4 to 20.2 | TopMetal1 spine over the D_T's vdd stacks, with a TopMetal1 stripe over every drain bus; a rail at y 266.5 to 272.5 and a drop at x 50 to 55 feed the clamp's driver |
| vss straps | x 14.4 to 54 | TopMetal1 stripe over every source bus to a spine at x 41.7 to 47.7; two strips on each top metal from the clamp down over the D_B, slotted along the return current and bridged every 40 um; a rail at y 92 to 96 |
| cascode | x 57 to 129, y 2 to 22 | ptap ring around M1's row (dummy gate, MR1, dummy gate, M1, dummy gate) and M2's row (MR2, M2) on M1's drain bus; the s pad under M1's middle at the cell's lower edge |
| beside the pair | | Rs1 (30 um wide) under the vss plate left of the ring, RB and Rv1 beside the ring's left side, Rpd right of it, Cg2 and Cf above on one vss plate |
| Cdc | x 134 to 255, y 1.5 to 61 | two 59.5 um cap_cmim side by side, top plates (g1) joined on TopMetal1 and fed from M1's gate plate, bottom plates (g) joined on Metal5 and out to the g pad at the right edge |
| output | x 104 to 267, y 65 to 84 | M2's drain up on TopMetal1 and 2 and along to the d pad at the right edge; Cout there, its bottom plate out to the rfout pad |
| bias pMOS | x 40 to 48, y 38 to 66 | MB (the bias cell's MP) with its own ntap on vg2, its foot MBF (the bias cell's MF) above it with a ptap, Rp beside them, under the vss plate |
| clamp driver | y 97 to 108, x 58 to 90 | MP with its ntap, MN, MK, MR and a ptap |
| timer row | y 97 to 108, x 97 to 151 | MS, MNR, a ptap, then MT, an ntap, MPR and MPF in one n-well |
| above the driver | x 57 to 96, y 112 to 185 | R1 (x 57.5), C1 and CF side by side at y 114, R3 and RF above C1 |
| hold timer | x 97 to 154, y 136 to 193 | C2; a TopMetal2 strip at x 146 to 154 brings vdd down from the rail to the timer's pMOS |

MR1 is four of M1's 1.83 um fingers, with M1's finger width and orientation, and a dummy gate on
each side at the distance that M1's end fingers see. MR2 is two of M2's 2.5 um fingers. The dummy gates are
0.54 um from the end gates instead of the 0.51 um pitch, because Gat.d keeps poly 0.07 um off the
active edge, and they are tied to the ring left of MR1 by poly under the source buses. Rs1 runs
from MR1's source bus (sr) to the vss plate. The clamp's 480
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
| rfin | TopMetal1 | pad bar over the middle D_T's pad stack, where the bond pad lands |
| vdd | TopMetal1 | vdd spine over the middle D_T's vdd stack |
| vss | TopMetal2 | over the upper D_B's vss stack |
| g | TopMetal1 | pad at the right edge, on Cdc's bottom plates |
| s | TopMetal1 | pad at the lower edge under M1's middle |
| d | TopMetal1 | end of the drain route at the right edge |
| rfout | TopMetal1 | pad at the right edge, on Cout's bottom plate |
| vddc | Metal2 | Rp's top end |
| iref | TopMetal1 | pad at the lower edge left of the ring, from MR2's drain down on Metal5 |
| g1 | TopMetal1 | where M1's gate strap meets Cdc's top plate |
| gc | Metal2 | the clamp's gate line below the array |
| vg1 | Metal2 | column from MR1's gate to RB, Rv1 and the bias pMOS |
| vg2 | Metal3 | stack from the MR2 and M2 gates up to Cg2's top plate |
| x | Metal3 | line from MP's gate to MK's drain |
| y | Metal4 | line over the timer row |
| r | Metal3 | line from MR's gate to MPF's gate |
| k | Metal3 | line from MK's source to MR's drain |
| f | Metal5 | drop from CF's bottom plate to MS's gate |

The bond pad is not part of core. It lands on the pad bar's TopMetal2 over the middle D_T, at
the rfin label, and its capacitance is the 40 fF estimate that circuit/matchguard.sp puts on
rfin.

## ESD path resistance

The budget is 0.15 ohm for the pad-to-D_T strap, the vdd strap from D_T to the clamp and the vss
return. `python3 layout/core.py --resistance` sums it from the drawn geometry with TopMetal1 at
18 mohm/sq, TopMetal2 at 11 mohm/sq, 9 ohm for each Via1 to Via4, 2.2 ohm for each TopVia1 and
1.1 ohm for each TopVia2 (the kit's parasitics file). Parallel via stacks share the current. A
strap along the column is taken as a line whose current enters and leaves where the diodes, the
clamp's buses and the label are, and its resistance is the one that dissipates the same power.

| part | mohm |
|---|---|
| pad bar from the rfin label to the five D_T | 28.6 |
| D_T pad stacks, Via2 to TopVia1 | 23.0 |
| D_T vdd stacks, Via2 to TopVia1 | 16.8 |
| vdd spine along the D_T | 2.6 |
| vdd stripes over the clamp | 3.5 |
| clamp drain stacks, TopVia1 to Via2 | 14.0 |
| clamp drain Via1 | 2.9 |
| clamp source stacks, Via1 to TopVia1 | 17.6 |
| source stripes to TopMetal2 | 8.6 |
| vss return to the label at D_B | 21.1 |
| in all | 138.7 |

The metal inside the kit's cells and the clamp's fingers belongs to the devices and is not
counted. The same command prints the input pair's gate, source and drain paths from the drawn
geometry (doc/notes/input-stage-layout.md); their extracted values are in
doc/notes/core-extraction.md. The pad bar's part assumes the pad current enters at the rfin label; a pad that abuts the
bar along the column feeds each D_T directly.

On the previous layout, with the pad bar on both top metals (127.9 mohm by this sum), kpex's
resistance mode on the strap view agreed within a few percent: 50.1 mohm from rfin to the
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
| rfin_dt, rfin_db | Metal2 | every finger of every D_T's and every D_B's pad comb, on the pad spine, so that the bar between D_B and the rfin label is counted |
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
| rfin | 215.6 | 40 (with the bond pad, which is not in core) |
| g | 83.1 | 10 (68 fF of it Cdc's bottom plates to the substrate) |
| g1 | 104.1 | none (doc/notes/input-stage-layout.md) |
| s | 60.5 | 15 |
| the cascode node | 74.3 | none |
| d | 76.2 | 15 (the route to the cell's edge) |
| rfout | 7.4 | 40 (with the output pad) |
| vg2 | 68.3 | none |

Of rfin's 216 fF, 109 fF is to vdd and 107 fF to vss; the TopMetal1 that the pad bar had under
its TopMetal2 held about 10 fF of it. These figures are from `make extract` on 2026-12-22. The extraction keeps all seven cap_cmim
(Cdc, Cout, Cg2, Cf, C1, C2, CF) as devices. On a cell holding one diodevdd_4kv,
the kit's cell alone carries 22 fF on its pad pins, and the pad and vdd stacks and the bar of
this layout add about 10 fF to that. Seven diode cells therefore hold about 150 fF before any
strap, while the pad net's 450 fF budget leaves 450 - 347 = 103 fF for all of its metal.

Two trade-offs were taken towards the pad net. The bar is 6 um wide on TopMetal2 alone, and Via2
to Via4 stay on the vdd comb's spine, since vias on its
fingers saved 6 mohm for 18 fF. `RFIN_BAR_W` sets the bar.

## Sign-off

`signoff run signoff/core.toml --only drc,lvs` gives zero DRC errors (the kit's KLayout deck with
its maximal rules) and an LVS match (the kit's KLayout deck, which extracts the ESD cells). That
DRC deck's M1.e does not fire between two Metal1 shapes: a 0.2 um gap between two 1 um lines 5 um
long passes it (the kit's run_drc.py, table metal1, 2026-12-24), so M1.e is not checked by it. The
whole configuration stops at pex and the esd_ps row until `extracted` names the project's own
netlist. `benches/core_esd_ps.sp` is core with the three coils and no decap; on the schematic it
gives vgs_peak_v = 2.69 V at tt (`signoff sim signoff/core.toml esd_ps --corner tt --schematic`).
The LVS match needs the cell's `ports` in signoff/core.toml to be the .subckt line of
circuit/core.sp, with x, y, r, k and f, or signoff stops at core/port_order.

The row runs on `build/extract/core.spice` from `make extract` (`signoff run signoff/core.toml`,
2026-12-22). With Cdc at 10.8 pF the gate divider Cdc/(Cdc + Cgs) rises from 0.86 to about 0.97,
so M1 sees more of the pad's step than with the first Cdc of 1.8 pF (2.75 V at tt then).

| corner | vgs_peak_v |
|---|---|
| tt | 3.42 |
| ss_hot | 3.58 |
| ss_cold | 3.56 |
| ff_cold | 3.33 |
| ff_hot | 3.30 |

Two layout faults are kept as patches. `tests/faults/core_vg_swap.patch` draws RB's bias end to
vg2 instead of vg1, where the bias meets the cascode, and fails LVS (the [[fault]] core_vg_swap).
`tests/faults/core_narrow_strap.patch` joins the D_T to the clamp through one Metal1 strap, 5 um
wide and 60 um long, and passes DRC and LVS. The strap is drawn into the strap view as well: the
sum above then reads 2.25 ohm, of which the strap is 1.32 ohm, and kpex gives 2.35 ohm from the
D_T's vdd pins to the clamp. On the present core the faulted extraction reads vgs_peak_v = 5.24
to 5.31 V over the five corners (`signoff run signoff/core.toml`, 2026-12-22), so core_esd_ps
fails as it must.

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
| MIM.e and TM1.b at Cg2 (redrawn input stage) | Cg2 was placed against the vss plate's TopMetal1 edge | Cg2 and Cf moved 2 um right |
| Cnt.d at the dummy gates' tie | the contact sat 0.06 um from the tie poly's edge | the contact moved up to 0.1 um enclosure |
| TV2.a and TV2.b on the drain riser | the riser's and the drain route's TopVia2 arrays overlapped | the riser's array stops short of the route |
| LVS: Rpd reached vss only through the substrate | the new ring had no metal tie to vss | the ring's left side is stacked up to the vss plate above the gate lines |
| M2.c1 at Rs1 | Rs1's terminal sat half outside the moved sr bus | Rs1 placed under the bus |
| M4.b beside RB's gate link | the Metal4 link ended 0.03 um from an island of M1's gate | the link ends over the first islands |
| LVS: Rpd on a net of its own with two Cdc cells | its Metal5 bridge ran above the shorter capacitor | the bridge reaches down to the plate |
| M1.e beside the timer row's ntap and the control block's ptap | MPR's gate pad (1.02 um high) and MD2's with its link to the drain (1.82 um) sat 0.2 um from the taps' 1 um Metal1 straps, against 0.22 um beside a line wider than 0.3 um over a run of more than 1 um | each strap stops at its tap's own Metal1 on that side, 0.28 um from the pad |
