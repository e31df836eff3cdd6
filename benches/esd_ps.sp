esd_ps: positive ESD pulse of ipk (1.3 A locked, 2.67 A for 4 kV HBM) into the RF pad, vss at 0 V, vdd floating
* worst mode for Vgs: D_T into the floating vdd, then the clamp to vss
.include ../circuit/matchguard.sp

Xdut pad rfout vddn vssn iref matchguard
.param ipk=1.3
Ipulse 0 pad pulse(0 {ipk} 0 10n 10n 100n 1)
Vvss vssn 0 0
Rvdd vddn 0 1G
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
let rail_peak = vecmax(abs(v(vddn)))
* clamp on: gc over half the rail, rail over 0.5 V; below that MC carries nothing worth counting
let rail = v(vddn) - v(vssn)
let gcs = v(xdut.gc) - v(vssn)
let on = (gcs gt 0.5*rail) * (rail gt 0.5)
let on_t = integ(on)
let clamp_on = 1e9*on_t[length(on_t)-1]

echo "vgs_peak_v = $&vgs_peak"
echo "pad_peak_v = $&pad_peak"
echo "rail_peak_v = $&rail_peak"
echo "clamp_on_ns = $&clamp_on"

* waveforms for the datasheet (tools/datasheet.py)
set wr_singlescale
set wr_vecnames
wrdata esd_ps.txt v(pad) v(vddn) vgs
.endc
.end
