esd_ps: positive 1.3 A ESD pulse into the RF pad, vss at 0 V, vdd floating
* Mode PS: D_T forward into the floating vdd, then the clamp from vdd to vss: the worst mode for Vgs.
* Ideal bench current source (1.3 A, 10 ns rise, 100 ns flat, 10 ns fall) into the pad; the named
* rail tied to 0 V by a 0 V source, the other rail 1 Gohm to ground; rfout and iref 1 Gohm to
* ground; coils in place (inside matchguard), no bond wire. vss is a node of the DUT, not ground.
* Figures (magnitudes, over 0 to 400 ns, both edges of the pulse):
*   vgs_peak_v  : max |v(g1) - v(s)|, M1's gate (inside the cascode cell) to its source port
*   pad_peak_v  : max |v(pad)| to ground
*   rail_peak_v : max |v(vddn)|, the floating rail
*   clamp_on_ns : time the clamp's gate gc (from vss) is above half of the rail (vdd - vss)
*                 while the rail is above 0.5 V; below that the discharged rail leaves MC near its
*                 threshold and it carries nothing worth counting. 0 where the clamp is not in the path.
.include ../circuit/matchguard.sp

Xdut pad rfout vddn vssn iref matchguard
Ipulse 0 pad pulse(0 1.3 0 10n 10n 100n 1)
Vvss vssn 0 0
Rvdd vddn 0 1G
Rout rfout 0 1G
Riref iref 0 1G

.save v(pad) v(vddn) v(vssn) v(xdut.g1) v(xdut.s) v(xdut.gc)
.control
set num_threads=1
tran 0.05n 400n
* a failed transient leaves no vectors: the lets and echoes below then error and void the run
let vgs = v(xdut.g1) - v(xdut.s)
let vgs_peak = vecmax(abs(vgs))
let pad_peak = vecmax(abs(v(pad)))
let rail_peak = vecmax(abs(v(vddn)))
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
