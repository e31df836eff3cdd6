mirror: M1's bias current against N times the reference, after power-up (replica mirror)
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

.param nmirror=30 iset=200u
.csparam nmirror={nmirror} iset={iset}
Vsup sup 0 pwl(0 0 1u {vdd})
Xbw  sup vdd bondwire
Iref sup iref pwl(0 0 1u {iset})
Rs   rfin 0 50
Rl   rfout 0 50
Xdut rfin rfout vdd 0 iref matchguard

.control
set num_threads=1
save i(v.xdut.xls.vsense)
tran 2n 4u 0 5n
* on a uniform grid, a plain mean is the time average
linearize i(v.xdut.xls.vsense)
* mean of I(M1) over the last 1 us
let last = time ge 3u
let im1 = mean(i(v.xdut.xls.vsense)*last)/mean(last)
let ratio = im1/(nmirror*iset)
echo "ratio = $&ratio"
.endc
.end
