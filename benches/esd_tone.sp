esd_tone: the ESD network's mean current with a +10 dBm 5.8 GHz tone at the pad, pad at 0 V DC
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

.param fin=5.8e9 pin=10
Vsup  sup 0 {vdd}
Xbw   sup vdd bondwire
Iref  sup iref 200u
* Available power pin (dBm) of a 50 ohm source, DC coupled so that the pad sits at 0 V, switched
* on over 5 ns to avoid a start-up step.
Bsrc  src 0 V = sqrt(0.4*pwr(10, pin/10)) * min(time/5n, 1) * sin(2*pi*fin*time)
Rs    src rfin 50
Rl    rfout 0 50
Xdut  rfin rfout vdd 0 iref matchguard
* trapezoidal at a 3 ps step, since gear damps the tone (as in rf_max)
.option method=trap reltol=1e-3

.control
set num_threads=1
save v(src) v(rfin) i(v.xdut.xlg.vsense)
tran 3p 30n 0 3p

* window of 58 periods (10 ns), after the ramp and the settling of LG's ring
let period = 1/5.8e9
let t0 = 30n - 58*period
let w = time ge t0
let isrc = (v(src) - v(rfin))/50
let iesd = isrc - i(v.xdut.xlg.vsense)
let q = integ(iesd*w)
let v = integ(v(rfin)*w)
let n = length(q) - 1
let span = time[n] - t0
* The mean is signed, negative where D_B's forward current on the low swing wins.
let esd_ua = 1e6*q[n]/span
let esd_abs = abs(esd_ua)
let pad_mv = 1e3*v[n]/span
let swing = vecmax(v(rfin)*w)
let dip = vecmin(v(rfin)*w)
echo "esd_mean_ua = $&esd_abs"
echo "esd_signed_ua = $&esd_ua"
echo "pad_dc_mv = $&pad_mv"
echo "pad_max_v = $&swing"
echo "pad_min_v = $&dip"
.endc
.end
