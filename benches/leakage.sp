leakage: clamp current at rest after power-up, from a transient
.include parts/bondwire.sp

Vsup sup 0 pwl(0 0 1u {vdd})
Xbw  sup vddb bondwire
Vsense vddb vdd 0
* only the pad rail powered: the clamp and D_T's reverse leakage
Xcore pad 0 0 0 0 vdd 0 0 0 g1 gc vg1 vg2 x y r k f core
Rpad pad 0 1G

.save i(Vsense)
.control
set num_threads=1
* A transient, not .op, because a failed operating point would leave the keeper in an unknown state.
tran 1n 5u 4u
* mean over 4 to 5 us
let q = integ(i(Vsense))
let n = length(q) - 1
let clamp = 1e6 * q[n] / (time[n] - time[0])
echo "clamp_ua = $&clamp"
.endc
.end
