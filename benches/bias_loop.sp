bias_loop: step response of the replica bias loop (MR1, MR2 and Rv1 in the bias cell)
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

Vsup sup 0 {vdd}
Xbw  sup vdd bondwire
* 200 to 210 uA at 3 us, 1 ns edge
Iref sup iref pwl(0 200u 3u 200u 3.001u 210u)
Rs   rfin 0 50
Rl   rfout 0 50
Xdut rfin rfout vdd 0 iref matchguard

.control
set num_threads=1
save i(v.xdut.xls.vsense)
tran 0.1n 8u 2.5u 0.5n
* on a uniform 0.5 ns grid, plain means are time averages (meas would print extra lines)
linearize i(v.xdut.xls.vsense)
let i1 = i(v.xdut.xls.vsense)
let pre = (time ge 2.9u) * (time lt 3u)
let post = time ge 7.5u
let iinit = mean(i1*pre)/mean(pre)
let ifin = mean(i1*post)/mean(post)

* overshoot as a share of the step
let ipk = vecmax(i1*(time ge 3u))
let os = 100*(ipk - ifin)/(ifin - iinit)

* last time outside 2% of the step
let band = 0.02*abs(ifin - iinit)
let outside = abs(i1 - ifin) gt band
let tl = time*outside
let ts = 1e9*(vecmax(tl) - 3u)

echo "overshoot_pct = $&os"
echo "settle_ns = $&ts"
.endc
.end
