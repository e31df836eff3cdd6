hbm_powered: the clamp lets go on a powered rail, after an HBM discharge and after a hot plug
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

.param hbm=2k trise=1u
Vsup sup 0 pwl(0 0 {trise} {vdd})
Xbw  sup vdd bondwire
* bench reference: 4.9 kohm sets about 100 uA at 1.2 V
XMP1 pg pg sup sup sg13_lv_pmos w=8u l=0.5u ng=2
XMP2 iref pg sup sup sg13_lv_pmos w=8u l=0.5u ng=2
RSET pg 0 4.9k
Rl   rfout 0 50
Xdut pad rfout vdd 0 iref matchguard

* HBM network, fired at 2 us
Vhbm hv 0 pwl(0 0 2u 0 2.002u {hbm})
Chbm hv h1 100p
Rhbm h1 h2 1.5k
Lhbm h2 pad 7.5u

.control
set num_threads=1
save i(Vsup) i(Vhbm) i(v.xdut.xld.vsense) i(v.xdut.xlg.vsense) v(vdd) v(xdut.gc)

* The clamp's current is the pad rail's current less LD's, taken against a reference run without
* a discharge: the cascode takes some 20 us to recover, and the difference cancels it. The HBM
* capacitor's tail that leaves the pad through LG and Rpd never reaches the rail, so it is taken off.

* discharge during the armed hold
tran 0.5n 12u 0 2n
let n = length(time)
let k = vecmax((time lt 11e-6) * vector(n))
let q = integ(-i(Vsup) - i(Vhbm) - i(v.xdut.xld.vsense) - i(v.xdut.xlg.vsense))
let irail = (q[n-1] - q[k]) / (time[n-1] - time[k])
let on = integ(v(xdut.gc) gt 0.5*v(vdd))
let hold = 1e6*on[n-1]
* each run opens a new plot, so its figures go to variables
set irail_discharge = $&irail
set hold_discharge = $&hold

* hot plug: a 10 ns supply step, no discharge
alterparam hbm=0
alterparam trise=10n
reset
tran 0.5n 12u 0 2n
let n = length(time)
let k = vecmax((time lt 11e-6) * vector(n))
let q = integ(-i(Vsup) - i(Vhbm) - i(v.xdut.xld.vsense) - i(v.xdut.xlg.vsense))
let irail = (q[n-1] - q[k]) / (time[n-1] - time[k])
let on = integ(v(xdut.gc) gt 0.5*v(vdd))
let hold = 1e6*on[n-1]
set irail_plug = $&irail
set hold_plug = $&hold

* reference: 1 us ramp, no discharge
alterparam trise=1u
reset
tran 0.5n 12u 0 2n
let n = length(time)
let k = vecmax((time lt 11e-6) * vector(n))
let q = integ(-i(Vsup) - i(Vhbm) - i(v.xdut.xld.vsense) - i(v.xdut.xlg.vsense))
let irail = (q[n-1] - q[k]) / (time[n-1] - time[k])

* change of the clamp's current over 11 to 12 us, and time gc is over half the rail
let after = 1e6 * abs($irail_discharge - irail)
let plug_after = 1e6 * abs($irail_plug - irail)
echo "clamp_after_ua = $&after"
echo "clamp_hold_us = $hold_discharge"
echo "plug_after_ua = $&plug_after"
echo "plug_hold_us = $hold_plug"
.endc
.end
