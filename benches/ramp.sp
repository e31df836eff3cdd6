ramp: clamp current in a 1 us supply ramp and in a 100 mV, 1 ns supply step
.include parts/bondwire.sp

* ramp to 1 us, held to 3 us, then a 100 mV step
Vsup sup 0 pwl(0 0 1u {vdd} 3u {vdd} 3.001u {vdd+0.1})
Xbw  sup vdd bondwire
Vsense vdd vclamp 0
* only the pad rail powered: the clamp and D_T's reverse leakage
Xcore pad 0 0 0 0 vclamp 0 0 0 g1 gc vg1 vg2 x y r k f core
Rpad pad 0 1G
Xdecap vdd vddc 0 decap

.save i(Vsense) v(vdd) v(gc)
.control
set num_threads=1
tran 0.2n 4u
* split at 2.9 us: k is the last point before it
let n = length(time)
let k = vecmax((time lt 2.9e-6) * vector(n))
let iramp = i(Vsense)[0,k]
let istep = i(Vsense)[k+1,n-1]

* The peaks are the cell's whole supply current, displacement current included.
let ramp_pk = 1e3 * vecmax(iramp)
let step_pk = 1e3 * vecmax(istep)
* the step must leave MC off
let gcstep = v(gc)[k+1,n-1]
let step_gc = vecmax(gcstep)
echo "clamp_peak_ma = $&ramp_pk"
echo "step_clamp_peak_ma = $&step_pk"
echo "step_gc_peak_v = $&step_gc"
.endc
.end
