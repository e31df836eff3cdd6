.subckt decap vdd vddc vss
* The kit's cap_cmim PCell stops at 8 pF, so each bank is m cells of 70 x 70 um (7.36 pF).
* pad rail bank, 14.7 pF: shorts vdd at RF beside D_T
XCb  vdd vss cap_cmim w=70u l=70u m=2
* damping branch: 8.25 ohm, about sqrt(1 nH / 14.7 pF)
XRd  vdd nd vss rppd w=40u l=1u b=0
* 3 x the pad rail bank, so Rd sets the branch
XCd  nd vss cap_cmim w=70u l=70u m=6
* rail filter, 5.3 ohm: 45 to 48 mV at 8.5 mA
XRf  vdd vddc vss rppd w=38u l=0.5u b=0
* core rail bank, 147 pF: set by K at ff_cold
XCc  vddc vss cap_cmim w=70u l=70u m=20
.ends decap
