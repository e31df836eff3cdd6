core_esd_ps: positive 1.3 A ESD pulse into the RF pad of the drawn core, vss at 0 V, vdd floating
.include ../circuit/coil.sp
.include ../circuit/core.sp

* the core with its three coils, no decap and no bond wire
Xdut pad g s d rfout vddn vddc vssn iref g1 gc vg1 vg2 x y r k f core
Xlg pad g coil l=1.785n
Xls s vssn coil l=0.123n
Xld vddc d coil l=2.079n
Ipulse 0 pad pulse(0 1.3 0 10n 10n 100n 1)
Vvss vssn 0 0
Rvdd vddn 0 1G
Rout rfout 0 1G
Riref iref 0 1G

* g1, s and gc are ports of core, so these probes hold on the extracted netlist
.save v(pad) v(vddn) v(vssn) v(g1) v(s) v(gc)
.control
set num_threads=1
tran 0.05n 400n
* A failed transient leaves no vectors, so the lets below error and void the run.

* M1's gate to source, both edges
let vgs = v(g1) - v(s)
let vgs_peak = vecmax(abs(vgs))
* pad and floating rail
let pad_peak = vecmax(abs(v(pad)))
let rail_peak = vecmax(abs(v(vddn)))
* clamp on: gc over half the rail, rail over 0.5 V
let rail = v(vddn) - v(vssn)
let gcs = v(gc) - v(vssn)
let on = (gcs gt 0.5*rail) * (rail gt 0.5)
let on_t = integ(on)
let clamp_on = 1e9*on_t[length(on_t)-1]

echo "vgs_peak_v = $&vgs_peak"
echo "pad_peak_v = $&pad_peak"
echo "rail_peak_v = $&rail_peak"
echo "clamp_on_ns = $&clamp_on"
.endc
.end
