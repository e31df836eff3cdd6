.subckt clamp vdd vss gc x y r k f
* detector, tau1 about 45 ns
XR1  vdd x  vss rppd w=0.5u l=60u b=3
XC1  x   vss cap_cmim w=13u l=13u

* driver, three stages
* From a powered rail x starts at vdd, so only the rail's rise turns MP1 on. MP1 is wide and MN1
* weak so that n1 swings at about 0.4 V of rise, and the stages after it drive MC's gate at full rail.
XMP1 n1 x  vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
XMN1 n1 x  vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XMP2 n2 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 n2 n1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* charges MC's gate (about 4 pF) within the rise of a discharge into the powered IP
XMP  gc n2 vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24
* Weak, so MC lets go over some 100 ns. A fast release on a supply behind 5 ohm or more
* lifts the rail fast enough to fire the detector again, and the clamp oscillates.
XMN  gc n2 vss vss sg13_lv_nmos w=0.5u l=2u ng=1
* Holds gc at vss below the inverter's threshold, or the armed keeper latches in a power-up.
XR3  gc  vss vss rppd w=0.5u l=48u b=3

* keeper
* 20 um each, to beat R1 at a 0.3 V rail
XMK  x  gc k  vss sg13_lv_nmos w=20u l=0.13u ng=4
XMR  k  r  vss vss sg13_lv_nmos w=20u l=0.13u ng=4
* holds from the first ns of a firing, before MS has pulled y down
XMRF k  f  vss vss sg13_lv_nmos w=20u l=0.13u ng=5

* level hold
* While r2 is high (about 1.6 times the hold after each firing), the clamp fires again whenever
* the rail passes MK2 and two diodes (about 1.6 V), so the tail of a discharge into a floating
* rail is drained. On a powered rail the hold still ends with r2. The diodes are long: at 1 um by
* 1 um the trip fell under 1.32 V at ff_wcs_hot and the clamp latched in a power-up ramp.
XMP3 r2 y  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN3 r2 y  vss vss sg13_lv_nmos w=0.5u l=4u ng=1
XMK2 x  r2 h1 vss sg13_lv_nmos w=4u l=0.13u ng=1
XMD1 h1 h1 h2 vss sg13_lv_nmos w=0.5u l=4u ng=1
XMD2 h2 h2 vss vss sg13_lv_nmos w=0.5u l=4u ng=1

* hold timer
* RT charges y at a rate that follows the rail, and the release inverter trips near half the
* rail, so the hold (0.4 to 0.75 us) does not stretch when a supply's resistance holds the rail low.
XRT  vdd y  vss rppd w=0.5u l=30u b=5
XMT  y  vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
XC2  y   vss cap_cmim w=57u l=57u
* long, weak release inverter
XMPR r  y  vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
XMNR r  y  vss vss sg13_lv_nmos w=0.5u l=20u ng=1
* snaps y to the rail, so nothing draws at rest; long, so that MS wins at a 4 V rail
XMPF y  r  vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* re-arm
* n1's edge through CF and RF (50 ns) pulls y low. n1 swings fully even in the short refirings
* that a discharge's tail makes, where gc does not.
XCF  n1  f  cap_cmim w=13u l=13u
XRF  f   vss vss rppd w=0.5u l=96u b=3
XMS  y  f  vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* main device
* 480 x 5 um: 1.48 V at 1.3 A (ss_hot); the leakage row caps W
XMC  vdd gc vss vss sg13_lv_nmos w=2400u l=0.13u ng=480
.ends clamp
