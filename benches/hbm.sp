hbm: HBM discharge of hbm volts (2 kV, and 4 kV for the 2.67 A rows) into the RF pad, vss at 0 V, vdd floating
* tester: 100 pF, 1.5 kohm, 7.5 uH (about 1.3 A peak at 2 kV); the charged capacitor is an
* uncharged one behind a step of hbm volts, so the run starts from a clean operating point
.include ../circuit/matchguard.sp

Xdut pad rfout vddn vssn iref matchguard
.param hbm=2k
* the 1 ns step has a breakpoint at 1 ns: a step at t = 0 stalls the first time step (ss_hot)
Vhbm hv 0 pwl(0 0 1n 0 3n {hbm})
Chbm hv h1 100p
Rhbm h1 h2 1.5k
Lhbm h2 pad 7.5u
Vvss vssn 0 0
Rvdd vddn 0 1G
Rout rfout 0 1G
Riref iref 0 1G

.save v(pad) v(vddn) v(vssn) v(xdut.g1) v(xdut.s) v(xdut.gc) v(xdut.x) v(xdut.y) v(xdut.r) v(xdut.k) v(xdut.f)
.control
set num_threads=1
tran 0.2n 2u 0 1n
* A failed transient leaves no vectors, so the lets below error and void the run.
let vgs_peak = vecmax(abs(v(xdut.g1) - v(xdut.s)))
let rail_peak = vecmax(abs(v(vddn)))

* largest voltage across two terminals of any clamp device, from the clamp's ports on core
let vd = v(vddn)
let vs = v(vssn)
let g = v(xdut.gc)
let x = v(xdut.x)
let y = v(xdut.y)
let r = v(xdut.r)
let k = v(xdut.k)
let f = v(xdut.f)
let dev = abs(vd - vs)
let d = abs(vd - g)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(g - vs)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(g - x)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(vd - x)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(x - vs)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(x - k)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(g - k)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(k - vs)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(k - r)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(r - vs)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(r - y)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(vd - r)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(vd - y)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(y - vs)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(y - f)
let dev = dev + (d - dev)*(d gt dev)
let d = abs(f - vs)
let dev = dev + (d - dev)*(d gt dev)
let dev_peak = vecmax(dev)

let rail = vd - vs
let on = ((g - vs) gt 0.5*rail) * (rail gt 0.5)
let on_t = integ(on)
let clamp_on = 1e9*on_t[length(on_t)-1]
echo "rail_peak_v = $&rail_peak"
echo "vgs_peak_v = $&vgs_peak"
echo "clamp_dev_peak_v = $&dev_peak"
echo "clamp_on_ns = $&clamp_on"
* what the discharge left on the decap after the clamp let go
let rail_end = vd[length(vd)-1]
echo "rail_end_v = $&rail_end"

* waveforms for the datasheet (tools/datasheet.py)
let vgs = v(xdut.g1) - v(xdut.s)
set wr_singlescale
set wr_vecnames
wrdata hbm.txt v(pad) v(vddn) vgs
.endc
.end
