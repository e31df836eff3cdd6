.subckt cascode g s d out vg1 vg2 vss g1
* DC block, 1.8 pF: gate divider k about 0.86
XCdc g g1 cap_cmim w=34.5u l=34.5u
* bias feed, 21 kohm: over 17 kohm for its noise, 45 ns with Cdc
XRB  vg1 g1 vss rppd w=0.5u l=40u b=0
* rfmode=0 on both: rfmode=1 adds a fixed 40 ohm to the gate that fingers don't divide.
* input device, 60 x 3.66 um: Cgs about 0.3 pF
XM1  x g1 s vss sg13_lv_nmos w=219.6u l=0.13u ng=60 rfmode=0
* cascode, 32 x 5 um: M1 keeps about 0.28 V at ss_cold
XM2  d vg2 x vss sg13_lv_nmos w=160u l=0.13u ng=32 rfmode=0
* 0.21 pF, series arm of the output L-section
XCout d out cap_cmim w=11.8u l=11.8u
* 2.4 pF, M2's gate to ground at RF
XCg2 vg2 vss cap_cmim w=40u l=40u
.ends cascode
