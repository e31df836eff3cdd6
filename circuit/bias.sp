* bias: replica-mirror bias of matchguard.
* Ports: iref vg1 vg2 vddc vss
*   iref: reference current in (bench: 100 uA)   vg1: to RB in the cascode (M1's gate)
*   vg2 : M2's gate                               vddc: filtered core rail
.subckt bias iref vg1 vg2 vddc vss
* Replica of one M1 finger and 1/60 of M2, N = 60: I(M1) = 60 x iref = 6 mA at 100 uA.
* MR2 copies M2 (gate on vg2), so MR1 sees about M1's Vds (0.38 against 0.43 V at tt) and DIBL
* does not pull M1 off the ratio: I(M1) measured 2.4, 2.8 and 1.6% under 60 x iref at tt, ss,
* ff (a plain diode replica at Vds = Vgs gave 13% under). Separate instances from M1 and M2,
* so they mismatch them as drawn.
XMR2 iref vg2 xr vss sg13_lv_nmos w=2.66u l=0.13u ng=1 rfmode=0
* MR1: its gate is fed from iref (through Rv1), closing the loop around MR1 and MR2.
XMR1 xr vg1 vss vss sg13_lv_nmos w=3.66u l=0.13u ng=1 rfmode=0
* Rv1: about 5 kohm from iref (MR2's drain) to vg1 (MR1's gate and RB): no DC
* current flows in it; with the replica's Cgs it filters the reference's noise.
XRv1 iref vg1 vss rppd w=0.5u l=10u b=0
* vg2: rppd divider on vddc at 0.95 (about 20 uA): M2's gate near the rail keeps M1 out of
* triode at ss, -40 C, 1.08 V.
XRt  vddc vg2 vss rppd w=0.5u l=5.6u b=0
XRb  vg2 vss vss rppd w=0.5u l=110u b=0
* Cf: 0.6 pF on vg2: with the 2.8 kohm top arm, a 95 MHz pole keeps rail noise off M2's gate.
XCf  vg2 vss cap_cmim w=20u l=20u
.ends bias
