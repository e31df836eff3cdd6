hbm_powered: HBM discharge of hbm volts into the pad of the powered IP, supply behind rsup
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

* The supply's source resistance is the row's parameter: an ideal source behind the bond wire
* swallows the discharge, and the clamp is never tested.
.param hbm=2k rsup=5
Vsup src 0 pwl(0 0 1u {vdd})
Rsup src sup {max(rsup, 1m)}
Xbw  sup vdd bondwire
* bench reference: 4.9 kohm sets about 100 uA at 1.2 V
XMP1 pg pg src src sg13_lv_pmos w=8u l=0.5u ng=2
XMP2 iref pg src src sg13_lv_pmos w=8u l=0.5u ng=2
RSET pg 0 4.9k
Rl   rfout 0 50
Xdut pad rfout vdd 0 iref matchguard

* HBM network, fired at 5 us, once every timer of the power-up has run out
Vhbm hv 0 pwl(0 0 5u 0 5.002u {hbm})
Chbm hv h1 100p
Rhbm h1 h2 1.5k
Lhbm h2 pad 7.5u

.control
set num_threads=1
save i(Vsup) i(Vhbm) i(v.xdut.xld.vsense) i(v.xdut.xlg.vsense) v(vdd) v(pad)
+ v(xdut.g1) v(xdut.s) v(xdut.gc) v(xdut.x) v(xdut.y) v(xdut.r) v(xdut.k) v(xdut.f)

* The clamp's current is the pad rail's current less LD's, taken against a reference run without
* a discharge: the cascode takes some 20 us to recover, and the difference cancels it. The HBM
* capacitor's tail that leaves the pad through LG and Rpd never reaches the rail, so it is taken off.
tran 0.5n 12u 0 2n
let n = length(time)
let k = vecmax((time lt 11e-6) * vector(n))
let q = integ(-i(Vsup) - i(Vhbm) - i(v.xdut.xld.vsense) - i(v.xdut.xlg.vsense))
let irail = (q[n-1] - q[k]) / (time[n-1] - time[k])
set irail_discharge = $&irail

* the discharge, 4.9 us on
let w = time gt 4.9e-6
let vd = v(vdd)
let g = v(xdut.gc)
let x = v(xdut.x)
let y = v(xdut.y)
let r = v(xdut.r)
let kk = v(xdut.k)
let f = v(xdut.f)
let rail_peak = vecmax(vd*w)
let vgs_peak = vecmax(abs(v(xdut.g1) - v(xdut.s))*w)
let pad_peak = vecmax(abs(v(pad))*w)

* largest voltage across two terminals of any clamp device, vss at 0 V
let dev = abs(vd)
let d = abs(vd - g)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(g)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(g - x)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(vd - x)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(x)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(x - kk)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(g - kk)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(kk)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(kk - r)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(r)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(r - y)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(vd - r)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(vd - y)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(y)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(y - f)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(f)
let dev = dev + (d - dev)*(d gt dev)
let dev_peak = vecmax(dev*w)

* on-time: gc over half the rail
let on = integ((g gt 0.5*vd)*w)
let on_us = 1e6*on[n-1]
set rail_peak = $&rail_peak
set vgs_peak = $&vgs_peak
set pad_peak = $&pad_peak
set dev_peak = $&dev_peak
set on_us = $&on_us

* reference: no discharge
alterparam hbm=0
reset
tran 0.5n 12u 0 2n
let n = length(time)
let k = vecmax((time lt 11e-6) * vector(n))
let q = integ(-i(Vsup) - i(Vhbm) - i(v.xdut.xld.vsense) - i(v.xdut.xlg.vsense))
let irail = (q[n-1] - q[k]) / (time[n-1] - time[k])
let after = 1e6 * abs($irail_discharge - irail)

echo "rail_peak_v = $rail_peak"
echo "vgs_peak_v = $vgs_peak"
echo "pad_peak_v = $pad_peak"
echo "clamp_dev_peak_v = $dev_peak"
echo "clamp_on_us = $on_us"
echo "clamp_after_ua = $&after"
.endc
.end
