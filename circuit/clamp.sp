* clamp: RC-triggered power clamp of matchguard, vdd to vss
.subckt clamp vdd vss gc x y r k f
* detector: tau1 = 127 kohm * 0.36 pF (C1 and the inverter's gates), about 45 ns
XR1  vdd x  vss rppd w=0.5u l=60u b=3
XC1  x   vss cap_cmim w=13u l=13u

* driver
* MP charges MC's gate (about 4 pF) within the pulse's 10 ns rise; its off current adds to the rest leakage
XMP  gc x vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12
XMN  gc x vss vss sg13_lv_nmos w=10u l=0.13u ng=2
* 100 kohm holds gc at vss while the rail is below the inverter's threshold in a power-up,
* where gc otherwise floats up and the armed keeper can latch (ff_hot)
XR3  gc  vss vss rppd w=0.5u l=48u b=3

* keeper: MK and MR in series hold x low while gc and r are high
* 20 um each: they must beat R1 at the end of an HBM discharge, when the rail is down to 0.3 V
XMK  x  gc k  vss sg13_lv_nmos w=20u l=0.13u ng=4
XMR  k  r  vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* hold timer
* MT charges C2 only once the rail is up, so r (the rail while y is low) arms the keeper after
* any rise from 0 V. A long pmos, not a resistor: its current falls steeply with the rail, so y
* stays under 0.1 V through an HBM discharge but trips the inverter within 3.2 us when powered
XMT  y  vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
XC2  y   vss cap_cmim w=57u l=57u
* long, weak release inverter: MPR outweighs MNR so that r stays high at a low rail
XMPR r  y  vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
XMNR r  y  vss vss sg13_lv_nmos w=0.5u l=20u ng=1
* MPF snaps y to the rail once r falls: without it y creeps up to the rail through MT in triode
* and the inverter still draws 0.3 to 0.7 uA at rest 4 us after a power-up (85 C)
XMPF y  r  vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* re-arm
* gc's edge through CF and RF (50 ns) lets MS pull y low each time the clamp fires; without it a
* second discharge on a rail still charged by the first meets a disarmed keeper (6 V, ss_bcs_cold)
XCF  gc  f  cap_cmim w=18u l=18u
XRF  f   vss vss rppd w=0.5u l=48u b=3
* MS, 2 um, outweighs MPF (0.5/0.5 um), which holds y up while r is low
XMS  y  f  vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* main device: L = 0.13 um (longer L leaks more); 480 fingers of 5 um carry 1.3 A at 1.48 V
* at ss_hot (budget 1.5 V); the leakage row (10 uA at ff, 85 C) keeps W from growing
XMC  vdd gc vss vss sg13_lv_nmos w=2400u l=0.13u ng=480
.ends clamp
