.subckt clamp vdd vss gc x y r k f
* detector, tau1 about 45 ns
XR1  vdd x  vss rppd w=0.5u l=60u b=3
XC1  x   vss cap_cmim w=13u l=13u

* driver
* charges MC's gate (about 4 pF) within the 10 ns rise
XMP  gc x vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12
XMN  gc x vss vss sg13_lv_nmos w=10u l=0.13u ng=2
* Holds gc at vss below the inverter's threshold, or the armed keeper latches in a power-up.
XR3  gc  vss vss rppd w=0.5u l=48u b=3

* keeper
* 20 um each, to beat R1 at a 0.3 V rail
XMK  x  gc k  vss sg13_lv_nmos w=20u l=0.13u ng=4
XMR  k  r  vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* hold timer
* A long pMOS, not a resistor: its current falls steeply with the rail, so the hold lasts through
* an HBM discharge and still ends within 3.2 us on a powered rail.
XMT  y  vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
XC2  y   vss cap_cmim w=57u l=57u
* long, weak release inverter
XMPR r  y  vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
XMNR r  y  vss vss sg13_lv_nmos w=0.5u l=20u ng=1
* snaps y to the rail, so nothing draws at rest
XMPF y  r  vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* re-arm
* gc's edge through CF and RF (50 ns) pulls y low
XCF  gc  f  cap_cmim w=18u l=18u
XRF  f   vss vss rppd w=0.5u l=48u b=3
* 2 um, outweighs MPF
XMS  y  f  vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* main device
* 480 x 5 um: 1.48 V at 1.3 A (ss_hot); the leakage row caps W
XMC  vdd gc vss vss sg13_lv_nmos w=2400u l=0.13u ng=480
.ends clamp
