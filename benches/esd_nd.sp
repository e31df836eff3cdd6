esd_nd: negative ESD pulse of ipk (1.3 A locked, 2.67 A for 4 kV HBM) into the RF pad, vdd at 0 V, vss floating
.include ../circuit/matchguard.sp

Xdut pad rfout vddn vssn iref matchguard
.param ipk=1.3
Ipulse 0 pad pulse(0 {-ipk} 0 10n 10n 100n 1)
Vvdd vddn 0 0
Rvss vssn 0 1G
Rout rfout 0 1G
Riref iref 0 1G

.save v(pad) v(vddn) v(vssn) v(xdut.g1) v(xdut.s) v(xdut.gc)
.control
set num_threads=1
tran 0.05n 400n
* A failed transient leaves no vectors, so the lets below error and void the run.

* M1's gate to source, both edges
let vgs = v(xdut.g1) - v(xdut.s)
let vgs_peak = vecmax(abs(vgs))
* pad and floating rail
let pad_peak = vecmax(abs(v(pad)))
let rail_peak = vecmax(abs(v(vssn)))
* clamp on: gc over half the rail, rail over 0.5 V
let rail = v(vddn) - v(vssn)
let gcs = v(xdut.gc) - v(vssn)
let on = (gcs gt 0.5*rail) * (rail gt 0.5)
let on_t = integ(on)
let clamp_on = 1e9*on_t[length(on_t)-1]

echo "vgs_peak_v = $&vgs_peak"
echo "pad_peak_v = $&pad_peak"
echo "rail_peak_v = $&rail_peak"
echo "clamp_on_ns = $&clamp_on"
.endc
.end
