* clamp: RC-triggered power clamp of matchguard, vdd to vss
.subckt clamp vdd vss gc x y r k f
* detector: tau1 = 124 kohm * 0.36 pF (C1 and the inverter's gates), about 45 ns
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
* MT charges C2 from the rail only after the rail comes up, so r (the rail while y is low) arms
* the keeper after any rise from 0 V and never once the rail has been up. MT is a long pmos, not a
* resistor, because its current falls steeply with the rail: y stays under 0.1 V for 2 us of an
* HBM discharge (rail 0.3 to 0.7 V after the first 300 ns), and trips the inverter within 3.2 us
* on a powered rail
XMT  y  vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
XC2  y   vss cap_cmim w=57u l=57u
* long, weak release inverter: MPR outweighs MNR so that r stays high at a low rail
XMPR r  y  vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
XMNR r  y  vss vss sg13_lv_nmos w=0.5u l=20u ng=1
* MPF snaps y to the rail once r falls: without it y creeps up to the rail through MT in triode
* and the inverter still draws 0.3 to 0.7 uA at rest 4 us after a power-up (85 C)
XMPF y  r  vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
* re-arm: each time the clamp fires, gc's edge through CF (tau 50 ns with RF) lets MS pull y low.
* Without it a second discharge on a rail still charged by the first (0.3 to 1.1 V, floating)
* finds the keeper disarmed and reaches 6 V (ss_bcs_cold, 20 us apart). On a powered rail the
* hold then lasts until MT has charged y again, so it still lets go within 3.2 us.
* MS overpowers MPF (about 50 uA) within a few ns.
XCF  gc  f  cap_cmim w=18u l=18u
XRF  f   vss vss rppd w=0.5u l=48u b=3
XMS  y  f  vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* main device: L = 0.13 um (longer L leaks more); 480 fingers of 5 um carry 1.3 A at 1.48 V
* at ss_hot (budget 1.5 V); the leakage row (10 uA at ff, 85 C) keeps W from growing
XMC  vdd gc vss vss sg13_lv_nmos w=2400u l=0.13u ng=480
.ends clamp
