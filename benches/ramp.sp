ramp: clamp current in a 1 us supply ramp and in a 100 mV, 1 ns supply step
* Die rail: the core (pad rail only) and the decap cell on vdd, fed from {vdd} through the bond wire and a
* 0 V sense source in the core's pad rail (its current is the clamp's current).
* Supply: 0 to {vdd} in 1 us; held to 3 us (the detector has settled; the hold timer is still armed);
* then a 100 mV step with a 1 ns rise; run to 4 us.
* clamp_peak_ma      : peak clamp current from 0 to 2.9 us (the ramp and its settling), in mA
* step_clamp_peak_ma : peak clamp current from 2.9 to 4 us (the step), in mA. Both are the cell's
*                      whole supply current, so they include the displacement current into the
*                      detector and timer capacitors and MC's drain junction as well as conduction.
* step_gc_peak_v     : peak of MC's gate gc from 2.9 to 4 us, in V (the step must leave MC off)
.include parts/bondwire.sp

Vsup sup 0 pwl(0 0 1u {vdd} 3u {vdd} 3.001u {vdd+0.1})
Xbw  sup vdd bondwire
Vsense vdd vclamp 0
* the drawn core with only its pad rail powered: the core rail, the cascode's and the bias's
* nets at 0 and the pad floating, so vclamp feeds the clamp and D_T's reverse leakage alone
Xcore pad 0 0 0 0 vclamp 0 0 0 g1 gc vg1 vg2 x y r k f core
Rpad pad 0 1G
Xdecap vdd vddc 0 decap

.save i(Vsense) v(vdd) v(gc)
.control
set num_threads=1
tran 0.2n 4u
* split the run at 2.9 us by index: k is the last time point before 2.9 us
let n = length(time)
let k = vecmax((time lt 2.9e-6) * vector(n))
let iramp = i(Vsense)[0,k]
let istep = i(Vsense)[k+1,n-1]
let ramp_pk = 1e3 * vecmax(iramp)
let step_pk = 1e3 * vecmax(istep)
let gcstep = v(gc)[k+1,n-1]
let step_gc = vecmax(gcstep)
echo "clamp_peak_ma = $&ramp_pk"
echo "step_clamp_peak_ma = $&step_pk"
echo "step_gc_peak_v = $&step_gc"
.endc
.end
