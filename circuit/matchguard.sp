* matchguard: 5.8 GHz ESD-co-designed cascode LNA, top level
.include coil.sp
.include core.sp
.include decap.sp

.subckt matchguard rfin rfout vdd vss iref lg=2.67n lgscale=1
* input match: LG with LS and Cdc + Cgs turns the pad's shunt capacitance into 50 ohm
* (lgscale moves LG over its tolerance)
Xlg    rfin g coil l={lg*lgscale}
* LS sets the real part, wT*LS plus the losses
Xls    s vss coil l=0.115n
* LD: shunt arm of the output L-section with Cout
Xld    vddc d coil l=2.05n
Xcore  rfin g s d rfout vdd vddc vss iref g1 gc vg1 vg2 x y r k f core
Xdecap vdd vddc vss decap

* outside the drawn core, estimated: the bond pad and the output pad's strap
Xw_rfin rfin vss cparasitic c=40f
Xw_out  rfout vss cparasitic c=40f
.ends matchguard
