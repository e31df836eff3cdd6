leakage: clamp current at rest after power-up, from a transient
* The core's pad rail alone (its supply current is the clamp's current), fed from {vdd} through the
* bond wire and a 0 V sense source. Power-up: 0 to {vdd} in 1 us; then rest to 5 us.
* clamp_ua: mean clamp current over the last 1 us (4 to 5 us), in uA. Taken from a transient, not
* from .op: a failed operating point would silently start the hold keeper from an unknown state.
* By 4 us the detector (tau1 about 45 ns) has settled and the hold timer has run out and snapped
* to the rail, so what is left is the off devices' leakage.
* The locked row runs this at 85 C and 1.32 V (signoff sets .temp and vdd).
.include parts/bondwire.sp

Vsup sup 0 pwl(0 0 1u {vdd})
Xbw  sup vddb bondwire
Vsense vddb vdd 0
* the drawn core with only its pad rail powered: the core rail, the cascode's and the bias's
* nets at 0 and the pad floating, so vdd feeds the clamp and D_T's reverse leakage alone
Xcore pad 0 0 0 0 vdd 0 0 0 g1 gc vg1 vg2 x y r k f core
Rpad pad 0 1G

.save i(Vsense)
.control
set num_threads=1
* keep data from 4 us only: the mean is the time integral over 4 to 5 us divided by its span
tran 1n 5u 4u
let q = integ(i(Vsense))
let n = length(q) - 1
let clamp = 1e6 * q[n] / (time[n] - time[0])
echo "clamp_ua = $&clamp"
.endc
.end
