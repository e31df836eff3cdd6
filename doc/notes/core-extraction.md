# Extraction of the drawn core

`make extract` writes build/extract/core.spice, the netlist that every configuration simulates
for `core` (`extracted` in signoff/benches.toml and signoff/core.toml). Magic can't extract the
kit's ESD cells, so the netlist is the project's own, from klayout-pex (kpex 0.6.12, Python 3.12,
one thread).

| step | what | time |
|---|---|---|
| capacitance | kpex `--2.5D --blackbox True` on build/gds/core.gds, with circuit/core.sp for LVS: one node a net, coupling capacitors between nets, MIMs kept as cap_cmim | about 2.5 min |
| resistance, straps | kpex `--2.5D --mode R` on build/gds/core_straps.gds, the ESD path and supply straps alone with a label at every strap end | about 5 s |
| resistance, input pair | kpex `--2.5D --mode R` on build/gds/core_input.gds: M1 and M2 with the wiring of g1, s, the cascode node, d, vg2 and g, one MOS a finger on its own poly and diffusion nodes | about 20 s |
| merge | layout/pexmerge.py: ESD cell pins and the clamp's fingers moved onto their strap ends, the strap network reduced exactly to those ends; M1's and M2's fingers replaced by the input view's, each net's network reduced to one resistor; pre_layout=0 on every MOS; parallel fingers joined with m | under 1 s |

## The input pair's resistance

The input view's network (about 10,000 resistors) is solved once for each net, with scipy's
sparse LU, and each net becomes one resistor from its port to a node that all its fingers share: the mean drop from the port to the fingers per ampere when every
finger draws an equal share, which is the power-equivalent resistance of an evenly loaded
network (R/3 for a line fed at one end). With every finger on its own node of the exact network
a bench took 4.8 times as long (function, startup and hbm at tt: 625 s against 130 s) for the
same figures to the printed digits.

| net | resistance (ohm) | from |
|---|---|---|
| g1, Cdc's top plate to M1's 120 gates | 0.73 | the gate plate, the via stacks and the poly, contacted at both ends |
| s, the LS pad to M1's sources | 0.42 | |
| d, the LD pad to M2's drains | 0.79 | the 110 um route to the cell's edge |
| vg2 to M2's 64 gates | 2.75 | |
| the cascode node | 0.28 | |
| g to Cdc's bottom plates | 0.05 | |

Every figure is from `make extract` on 2026-12-22. From the port to all of a net's fingers tied
together, g1 reads 0.63 ohm. One instance with m gets one draw of the kit's dl, so the replica's
four fingers stay one instance each and M1's fingers go four to an instance (32 instances for
120 fingers). Against 120 draws that overstates the mirror's spread by about 5%, since the
replica's four draws dominate it (sigma² (1/4 + 1/30) against sigma² (1/4 + 1/120)). Every row,
the mismatch rows included, runs on this one netlist. tests/test_extracted.py fails if any of g,
g1, s, the cascode node, d, vg2 or Cdc's g end holds no resistor, or if M1 or the replica is
grouped further.

The merged netlist holds 9 strap resistors. D_T and D_B take the pad bar at labels of their own
(rfin_dt, rfin_db), so the bar between them is counted in the ND and NS modes. From the pad to vss
through D_T and the clamp they add about 0.13 ohm (pad to the D_T 50 mohm, the vdd strap about 35 mohm with its parallel
route, the clamp's vss return 45 mohm), against 128 mohm from the geometry (doc/notes/core-layout.md).
tests/test_pexmerge.py checks the merge on small netlists written for it, and
tests/test_extracted.py checks the built netlist (resistors on rfin, vdd and vss; pre_layout=0;
seven cap_cmim).

## kpex against Magic on M1 alone

`make m1-compare` draws M1 alone as the core wires it (`python3 layout/core.py --m1`), extracts
it with Magic (`signoff extract layout/m1.toml m1`) and with kpex, and sums the wiring capacitance
on each net. The table is from the previous M1 (60 fingers of 3.66 um with a Metal1 gate bar at
one end), run on 2026-12-22; the comparison was not rerun on the present M1.

| net | Magic (fF) | kpex (fF) | kpex / Magic |
|---|---|---|---|
| g1 | 17.3 | 15.2 | 0.88 |
| d | 37.6 | 26.2 | 0.70 |
| s | 36.2 | 24.4 | 0.67 |

On the gate kpex finds 12% less than Magic, mostly to the substrate (5.2 against 8.5 fF). The gate's
own capacitance comes from the model in both, with pre_layout=0, so the wiring is counted once.

## Failures met

1. kpex's RC mode on the whole core does not finish: the clamp's 480 fingers make one network
   (over 34 minutes, kit notes). Fix: capacitance of the whole cell and resistance of a strap
   view, joined by the merge step.
2. kpex dropped four of the six MIMs as devices and folded their plates into ideal capacitors
   (1.357 pF from g to g1), because the kit's LVS deck found more than one port on their bottom
   plates ("No. of ports exist for cap_cmim btmmetal is 3, should be 1"). Fix in the layout:
   Metal5 added to a bottom plate stays off the MIM; with `--blackbox True` kpex keeps every
   cap_cmim as a kit device.
3. The strap view gave about 12,300 resistors, and an ESD bench then took 13 min 46 s a corner.
   Fix: the network is reduced onto its strap ends (a Schur complement of the conductance
   matrix, exact for resistors): 7 resistors, the same figures, 1 min 9 s.
4. kpex writes one MOS line a finger, and the sp bench took 255 s a corner on about 600 PSP
   instances. Fix: fingers with the same nets and sizes are one instance with m; the sp bench
   runs in under a second, and noise on both netlists gave the same NF to six digits (1.54684 dB).
5. The keeper MK also has its gate on gc, and the first rule that moves the clamp's fingers onto
   the strap ends stopped on it. Fix: only a device on gc between vdd and vss is a clamp finger.
6. The circuit fault clamp_detector_on patched only the schematic, so signoff refused the
   unchanged extraction as not matching it. Fix: the fault's build step
   (tests/faults/clamp_detector_on.py) puts the same slip into the copy's extracted netlist.
7. In one CI run the layout fault core_vg_swap failed to build: signoff rebuilds both layout
   faults at once, and the kit's PCell library writes and deletes a preprocessed module under a
   fixed name in the temporary folder as it loads (`bondpad_code_pre.py`), so one build deleted
   the other's file. Fix: layout/core.py runs the kit's PCells with TMPDIR set to a folder of
   its own; three builds at once then gave the same layout as one.
