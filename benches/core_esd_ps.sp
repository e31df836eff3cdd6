core_esd_ps: positive 1.3 A ESD pulse into the RF pad of the drawn core, vss at 0 V, vdd floating
* Mode PS on core alone: the three coils attached, no decap and no bond wire, as the locked row
* core_esd_ps asks. Otherwise the same deck as esd_ps.sp: an ideal bench current source (1.3 A,
* 10 ns rise, 100 ns flat, 10 ns fall) into the pad, vss tied to 0 V by a 0 V source, vdd 1 Gohm
* to ground, rfout and iref 1 Gohm to ground. g1, s and gc are ports of core, so the probes name
* the same nets on the schematic and on the extracted netlist.
* Figures, as in esd_ps.sp:
*   vgs_peak_v  : max |v(g1) - v(s)|
*   pad_peak_v  : max |v(pad)| to ground
*   rail_peak_v : max |v(vddn)|, the floating rail
*   clamp_on_ns : time gc is above half of the rail while the rail is above 0.5 V
.include ../circuit/coil.sp
.include ../circuit/core.sp

Xdut pad g s d rfout vddn vddc vssn iref g1 gc vg1 vg2 x y r k f core
Xlg pad g coil l=2.67n
Xls s vssn coil l=0.115n
Xld vddc d coil l=2.05n
Ipulse 0 pad pulse(0 1.3 0 10n 10n 100n 1)
Vvss vssn 0 0
Rvdd vddn 0 1G
Rout rfout 0 1G
Riref iref 0 1G

.save v(pad) v(vddn) v(vssn) v(g1) v(s) v(gc)
.control
set num_threads=1
tran 0.05n 400n
* a failed transient leaves no vectors: the lets and echoes below then error and void the run
let vgs = v(g1) - v(s)
let vgs_peak = vecmax(abs(vgs))
let pad_peak = vecmax(abs(v(pad)))
let rail_peak = vecmax(abs(v(vddn)))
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
