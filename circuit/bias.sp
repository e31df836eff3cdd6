.subckt bias iref vg1 vg2 vddc vss
* replica, N = 30
* four of M1's fingers, a separate instance so that it mismatches M1 as drawn
XMR1 xr vg1 sr vss sg13_lv_nmos w=7.32u l=0.13u ng=4 rfmode=0
* two of M2's fingers, 40 uA/um against M2's 37.5
XMR2 iref vg2 xr vss sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=0
* about 6.7 ohm, half of 30 x LS's series loss; follows LS
XRs1 sr vss vss rppd w=30u l=0.5u b=0
* no DC current; with MR1's Cgs it filters iref's noise
XRv1 iref vg1 vss rppd w=0.5u l=10u b=0

* cascode gate
* A fixed fraction of vddc put MR2 in triode at 1.32 V, so vg2 is held one pMOS Vsg above vg1.
XRp  vddc vg2 vss rppd w=0.5u l=19u b=0
* wide, in weak inversion; own n-well on vg2
XMP  pf vg1 vg2 vg2 sg13_lv_pmos w=14u l=0.13u ng=2
* The foot cuts MP's branch when iref is open and vg1 falls to 0, else MP sinks Rp's current.
* At 10 um pf stays under 14 mV in operation and vg2 moves by less than 0.5 mV.
XMF  pf vg1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=0
* 0.6 pF keeps vddc's noise off vg2
XCf  vg2 vss cap_cmim w=20u l=20u
.ends bias
