.include coil.sp
.include core.sp
.include decap.sp

.subckt matchguard rfin rfout vdd vss iref lg=1.785n lgscale=1
* input match; lgscale moves LG over its tolerance
Xlg    rfin g coil l={lg*lgscale}
* real part of the match
Xls    s vss coil l=0.123n
* shunt arm of the output L-section
Xld    vddc d coil l=2.079n
Xcore  rfin g s d rfout vdd vddc vss iref g1 gc vg1 vg2 x y r k f core
Xdecap vdd vddc vss decap

* estimated bond pad and output strap
Xw_rfin rfin vss cparasitic c=40f
Xw_out  rfout vss cparasitic c=40f
.ends matchguard
