* cascode: inductively degenerated cascode core of matchguard.
* Ports: g s d out vg1 vg2 vss g1
*   g   : from LG (input network)        s  : M1 source, to LS
*   d   : M2 drain, to LD                out: RF output (rfout), through Cout
*   vg1 : M1 gate bias from the replica  vg2: M2 gate bias (filtered divider)
*   g1  : M1's gate, a port so the ESD benches can probe it after extraction
* Sizes from sizing/size.py and the tt/corner runs recorded in doc/notes/core-sizing.md.
.subckt cascode g s d out vg1 vg2 vss g1
* Cdc: DC block from g to M1's gate, about 1.8 pF. Large against Cgs (about 0.3 pF), so the gate
* divider k = Cdc/(Cdc + Cgs) is about 0.86: gain is kept, and under ESD M1 sees only k of g's step.
XCdc g g1 cap_cmim w=34.5u l=34.5u
* RB: bias feed from vg1, about 21 kohm (>= 17 kohm keeps its noise term, about 860 ohm/RB, small);
* RB*(Cdc + Cgs) is about 45 ns, well inside the 110 ns start-up allowance.
XRB  vg1 g1 vss rppd w=0.5u l=40u b=0
* M1: input device, rfmode = 0 (no fixed 40 ohm gate resistor, F9). 60 fingers of 3.66 um
* (220 um): Cgs of about 0.3 pF, the width at which LG stays small enough for Q = 10 coil loss
* while 6 mA gives fT of about 35 GHz. The replica copies two of its fingers (N = 30).
XM1  x g1 s vss sg13_lv_nmos w=219.6u l=0.13u ng=60 rfmode=0
* M2: common-gate cascode, 32 fingers of 5 um (160 um): wide enough that its Vgs leaves
* M1 about 0.28 V of Vds at ss, -40 C, 1.08 V.
XM2  d vg2 x vss sg13_lv_nmos w=160u l=0.13u ng=32 rfmode=0
* Cout: 0.21 pF, series arm of the output L-section with LD: the drain sees about 200 ohm.
XCout d out cap_cmim w=11.8u l=11.8u
* Cg2: 2.4 pF, M2's gate to ground at RF (11 ohm at 5.8 GHz), beside M2. With only the bias
* cell's filter on vg2 (0.6 pF, 46 ohm) S21 was 14.5 dB at tt; 2.4 pF gives 16.4 dB and K of
* 2.5 (sp bench, tt); 5.4 pF gained 0.3 dB more and cost S11 margin.
XCg2 vg2 vss cap_cmim w=40u l=40u
.ends cascode
