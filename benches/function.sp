function: matchguard powers up, then amplifies a -40 dBm 5.8 GHz tone (the whole IP, one transient)
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

* -40 dBm from 50 ohm: EMF amplitude 6.325 mV, on at 3 us
.param fin=5.8e9 vemf=6.3246m t0=3u
Vsup sup 0 pwl(0 0 1u {vdd})
Xbw  sup vdd bondwire
Iref sup iref pwl(0 0 1u 200u)
Vin  src 0 dc 0 sin(0 {vemf} {fin} {t0})
Rs   src rfin_x 50
Cin  rfin_x rfin 100p
Rl   rfout 0 50
Xdut rfin rfout vdd 0 iref matchguard
* Trapezoidal integration here, because gear damps the tone by 0.1 to 0.4 dB at these steps.
.option method=trap

.control
set num_threads=1
save v(rfout) i(vsup) v(sup)
tran 4p 3.0189u 2.99u 10p
* Time averages are integrals over the simulator's own points, since resampling read the gain low.
let n = length(time)

* power before the tone, iref included
let k3 = vecmax((time le 3u) * vector(n))
let q = integ(i(vsup))
let isup = q[k3]/(time[k3] - time[0])
let pw = -isup * v(sup)[n-1] * 1e3

* fundamental of v(rfout) over the last 40 periods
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

* transducer gain, 2 |Vout| / |Vemf|
let g = 20*log10(2*vout/6.3246e-3)
echo "gain_db = $&g"
echo "power_mw = $&pw"
.endc
.end
