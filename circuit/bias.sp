* bias: replica-mirror bias of matchguard
.subckt bias iref vg1 vg2 vddc vss
* replica, N = 30
* Two of M1's fingers and one of M2's, separate instances so that they mismatch M1 and M2 as
* drawn: I(M1) = 30 x iref = 6 mA at 200 uA. MR1's area sets the spread of I(M1)/(N iref),
* 3.9% sigma over 20 seeds at tt; one finger (N = 60) gave 4.7%.
XMR1 xr vg1 sr vss sg13_lv_nmos w=7.32u l=0.13u ng=2 rfmode=0
* MR2 runs at 40 uA/um against M2's 37.5, so MR1's Vds is within 50 mV of M1's. Both replica
* devices must stay saturated inside vg1, which is only Vdsat(MR1) + Vdsat(MR2) + 75 mV at
* ff, 85 C.
XMR2 iref vg2 xr vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=0
* Rs1: about 6.7 ohm, half of 30 x LS's series resistance (0.42 ohm in the coil model at
* 0.115 nH), so MR1's source sits where M1's does. DIBL makes up the other half: MR2's drain
* sits 0.4 V below M2's, so MR1 gets the lower Vds. Its size follows LS.
XRs1 sr vss vss rppd w=30u l=0.5u b=0
* Rv1: no DC current; with MR1's Cgs it filters iref's noise
XRv1 iref vg1 vss rppd w=0.5u l=10u b=0

* cascode gate
* Rp pulls vg2 up to vddc and MP holds it one pMOS Vsg above vg1, so it follows MR1's Vgs over
* process and temperature and not vddc. At 1.08 V MP is off and vg2 sits at vddc, which leaves
* M1 0.10 V over Vdsat at ss, -40 C. At 1.32 V MP holds vg2 at 0.91 V at ff, 85 C, where
* MR2's Vds clears Vdsat by 20 mV. A fixed 0.95 of vddc put MR2 in triode at 1.32 V.
XRp  vddc vg2 vss rppd w=0.5u l=19u b=0
* MP wide, in weak inversion: Rp's current (20 to 43 uA at ff, 85 C) still doubles from
* 1.08 to 1.32 V and moves vg2 by 40 mV. Own n-well on vg2, so no body effect.
XMP  vss vg1 vg2 vg2 sg13_lv_pmos w=14u l=0.13u ng=2
* Cf: 0.6 pF, with Rp and MP keeps vddc's noise off M2's gate (Cg2 in the cascode takes RF)
XCf  vg2 vss cap_cmim w=20u l=20u
.ends bias
