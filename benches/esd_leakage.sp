esd_leakage: the pad's ESD network leakage with the pad held at vpad (the pad rail by default)
.include parts/bondwire.sp

.param vpad={vdd}
Vsup sup 0 pwl(0 0 1u {vdd})
Xbw  sup vdd bondwire
* The core alone, with g open: Rpd then draws nothing and the pad's current is the ESD network's.
Vpad pad 0 pwl(0 0 1u {vpad})
Xcore pad g 0 0 0 vdd 0 0 0 g1 gc vg1 vg2 x y r k f core
Rg   g 0 1G

.save i(Vpad)
.control
set num_threads=1
* a transient, as in leakage, so that the clamp's keeper starts from a defined state
tran 1n 5u 4u
let q = integ(-i(Vpad))
let n = length(q) - 1
let pad = 1e6*q[n]/(time[n] - time[0])
echo "pad_ua = $&pad"
.endc
.end
