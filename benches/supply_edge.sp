supply_edge: a fast supply edge from 0 V through rsup fires the clamp, which must let go
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

* a power switch or a hot plug on a supply shared with other blocks
.param rsup=5 trise=10n
Vsup src 0 pwl(0 0 1n 0 {1n+trise} {vdd})
Rsup src sup {max(rsup, 1m)}
Xbw  sup vdd bondwire
* bench reference: 4.9 kohm sets about 100 uA at 1.2 V
XMP1 pg pg src src sg13_lv_pmos w=8u l=0.5u ng=2
XMP2 iref pg src src sg13_lv_pmos w=8u l=0.5u ng=2
RSET pg 0 4.9k
Rs   rfin 0 50
Rl   rfout 0 50
Xdut rfin rfout vdd 0 iref matchguard

.control
set num_threads=1
save i(Vsup) i(v.xdut.xld.vsense) v(vdd) v(xdut.gc)
tran 0.5n 10u 0 2n
let n = length(time)
let k = vecmax((time lt 9e-6) * vector(n))
let q = integ(-i(Vsup) - i(v.xdut.xld.vsense))
let irail = (q[n-1] - q[k]) / (time[n-1] - time[k])
set irail_edge = $&irail

* on-time: gc over half the rail, once the rail is up from 0 V
let vd = v(vdd)
let on = integ((v(xdut.gc) gt 0.5*vd) * (vd gt 0.2))
let on_us = 1e6*on[n-1]
set on_us = $&on_us
* lowest vdd from 1 us after the edge starts to the end of the run
let late = time gt 1.001e-6
let vdd_min = vecmin(vd*late + 10*(1 - late))
set vdd_min = $&vdd_min
let gc_end = v(xdut.gc)[n-1]
set gc_end = $&gc_end

* reference: a 1 us ramp, which leaves the clamp off
alterparam trise=1u
reset
tran 0.5n 10u 0 2n
let n = length(time)
let k = vecmax((time lt 9e-6) * vector(n))
let q = integ(-i(Vsup) - i(v.xdut.xld.vsense))
let irail = (q[n-1] - q[k]) / (time[n-1] - time[k])
let after = 1e6 * abs($irail_edge - irail)

echo "clamp_on_us = $on_us"
echo "vdd_min_v = $vdd_min"
echo "gc_end_v = $gc_end"
echo "after_ua = $&after"
.endc
.end
