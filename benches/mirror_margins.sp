mirror_margins: saturation margins of M1, MR1 and MR2 at the operating point (schematic only)
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

Vsup sup 0 {vdd}
Xbw  sup vdd bondwire
Iref sup iref 200u
Rs   rfin 0 50
Rl   rfout 0 50
Xdut rfin rfout vdd 0 iref matchguard

.control
set num_threads=1
op
* Vds less the model's Vdsat; device probes, which extraction renames
let m1 = v(xdut.xcore.xcas.x) - v(xdut.s) - @n.xdut.xcore.xcas.xm1.nsg13_lv_nmos[vdss]
let mr1 = v(xdut.xcore.xbias.xr) - v(xdut.xcore.xbias.sr) - @n.xdut.xcore.xbias.xmr1.nsg13_lv_nmos[vdss]
let mr2 = v(iref) - v(xdut.xcore.xbias.xr) - @n.xdut.xcore.xbias.xmr2.nsg13_lv_nmos[vdss]
echo "m1_margin_v = $&m1"
echo "mr1_margin_v = $&mr1"
echo "mr2_margin_v = $&mr2"
echo "vg1_v = $&v(xdut.vg1)"
echo "vg2_v = $&v(xdut.vg2)"
.endc
.end
