function: matchguard powers up, then amplifies a -40 dBm 5.8 GHz tone (the whole IP, one transient)
* Supply ramps 0 to {vdd} in 1 us through the 1 nH bond wire; the reference current comes from
* a bench source on the bench supply. At 3 us, once the bias has settled (startup bench), a
* -40 dBm tone from a 50 ohm source: EMF amplitude sqrt(8 * 50 ohm * 1e-7 W) = 6.325 mV.
* gain_db is the transducer gain: 20 log10(2 |Vout| / |Vemf|) at the fundamental, found by
* projecting v(rfout) on cos and sin over 40 whole periods (6.9 ns) after 12 ns of settling.
* power_mw is vdd times the bench supply's mean current over 2.99 to 3 us, before the tone;
* that current includes the reference current, so it is the IP's power plus iref * vdd.
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

.param fin=5.8e9 vemf=6.3246m t0=3u
Vsup sup 0 pwl(0 0 1u {vdd})
Xbw  sup vdd bondwire
Iref sup iref pwl(0 0 1u 200u)
Vin  src 0 dc 0 sin(0 {vemf} {fin} {t0})
Rs   src rfin_x 50
Cin  rfin_x rfin 100p
Rl   rfout 0 50
Xdut rfin rfout vdd 0 iref matchguard
* trapezoidal integration here: gear damps the tone by 0.1 to 0.4 dB at these steps
* (doc/notes/function-bench-integration.md)
.option method=trap

.control
set num_threads=1
save v(rfout) i(vsup) v(sup)
tran 4p 3.0189u 2.99u 10p
* time averages as trapezoidal integrals over the simulator's own points: resampling the 10 ps
* steps onto a finer grid read the gain 0.09 dB low
let n = length(time)
* power before the tone
let k3 = vecmax((time le 3u) * vector(n))
let q = integ(i(vsup))
let isup = q[k3]/(time[k3] - time[0])
let pw = -isup * v(sup)[n-1] * 1e3
* fundamental of v(rfout) over 40 periods ending at the run's end
let tw = 40/5.8e9
let tstart = time[n-1] - tw
let k = vecmax((time lt tstart) * vector(n))
let ph = 2*pi*5.8e9*(time - 3u)
let ca = integ(v(rfout)*cos(ph))
let cb = integ(v(rfout)*sin(ph))
let fr = (tstart - time[k])/(time[k+1] - time[k])
let a = 2*(ca[n-1] - ca[k] - fr*(ca[k+1] - ca[k]))/tw
let b = 2*(cb[n-1] - cb[k] - fr*(cb[k+1] - cb[k]))/tw
let vout = sqrt(a*a + b*b)
let g = 20*log10(2*vout/6.3246e-3)
echo "gain_db = $&g"
echo "power_mw = $&pw"
.endc
.end
