.subckt cascode g s d out vg1 vg2 vss g1
* DC block, 10.8 pF in two kit cells: gate divider k about 0.97, so a 15% LG error moves S11
* less. Top plate on the gate, so the Metal5 plate and its substrate capacitance sit on g.
XCdc g1 g cap_cmim w=59.5u l=59.5u m=2
* bias feed, 8.8 kohm: 98 ns with Cdc and Cgs
XRB  vg1 g1 vss rppd w=0.5u l=17u b=0
* the pad's DC: 21 kohm to vss through LG
XRpd g vss vss rppd w=0.5u l=40u b=0
* rfmode=0 on both: rfmode=1 adds a fixed 40 ohm to the gate that fingers don't divide.
* input device, 120 x 1.83 um, gates contacted at both ends: Cgs about 0.3 pF
XM1  x g1 s vss sg13_lv_nmos w=219.6u l=0.13u ng=120 rfmode=0
* cascode, 64 x 2.5 um: M1 keeps about 0.28 V at ss_cold
XM2  d vg2 x vss sg13_lv_nmos w=160u l=0.13u ng=64 rfmode=0
* 0.22 pF, series arm of the output L-section
XCout d out cap_cmim w=12u l=12u
* 2.4 pF, M2's gate to ground at RF
XCg2 vg2 vss cap_cmim w=40u l=40u
.ends cascode
