wake: M1's bias current settles after the reference current arrives or returns, in three orders against the supply
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

* tref (us) sets the order: 0, iref present 2 us before the supply ramp; 8, iref arriving 5 us
* after vdd is up; 30, iref present, removed at 10 us and returning at 30 us with vdd on
.param tref=8 iset=200u
.param pre={tref > 10 ? 1 : 0}
.csparam tref={tref}

Vsup sup 0 pwl(0 0 2u 0 3u {vdd})
Xbw  sup vdd bondwire
* The reference comes from its own rail, and its current folds back within 0.15 V of that rail,
* because an ideal source would drive iref far above the rail while vdd is still off.
Vref ref 0 {vdd}
Bref ref iref i = {iset} * ({pre} * (min(time/10n, 1) - min(max((time - 10u)/10n, 0), 1)) + min(max((time - {tref}*1u)/10n, 0), 1))
+ * 0.5 * (1 + tanh((v(ref) - v(iref) - 0.15)/0.03))
Roff iref 0 1G
Rs   rfin 0 50
Rl   rfout 0 50
Xdut rfin rfout vdd 0 iref matchguard
* abstol tightened tenfold: at ss_cold the time step collapsed in D_B just before iref's step
.option abstol=1e-13

.control
set num_threads=1
save i(v.xdut.xls.vsense) v(vdd) v(iref) v(xdut.gc) v(xdut.vg1) v(xdut.vg2)
* settle from the later of the supply ramp's start and iref's step, 10 us of run after it
let tstart = 2u
if tref gt 2
  let tstart = tref * 1u
end
let tstop = tstart + 10u
tran 2n $&tstop 0 5n
linearize
let n = length(time)
let ils = i(v.xdut.xls.vsense)
let after = time ge tstart
let last = time ge (tstop - 1u)
let final = mean(ils*last)/mean(last)

* last sample outside 1% of the final value
let out = abs(ils - final) gt 0.01*abs(final)
let k = vecmax(out * after * vector(n))
let wake = 1e6 * (time[k] - tstart)
echo "wake_us = $&wake"
let m1 = 1e3 * final
echo "m1_ma = $&m1"

* the clamp fires when gc passes half the rail
let up = after * (v(vdd) gt 0.5)
let gcpk = vecmax(v(xdut.gc) * after)
let gcfrac = vecmax(up * v(xdut.gc) / (v(vdd) + (1 - up)))
echo "gc_peak_v = $&gcpk"
echo "gc_peak_rail = $&gcfrac"

* bias nets just before the step
let k0 = vecmax((time lt tstart) * vector(n))
let vg1 = v(xdut.vg1)[k0]
let vg2 = v(xdut.vg2)[k0]
echo "vg1_before_v = $&vg1"
echo "vg2_before_v = $&vg2"
.endc
.end
