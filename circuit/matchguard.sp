* matchguard: 5.8 GHz ESD-co-designed cascode LNA, top level.
* Ports: rfin rfout vdd vss iref.
* Joins the five leaf cells (esd_pair, cascode, bias, clamp, decap) with the three coils
* LG, LS, LD. Included by the benches; never listed as a signoff cell, so the leaf cells
* keep their own schematic (and later layout) views.
.include coil.sp
.include core.sp
.include decap.sp

.subckt matchguard rfin rfout vdd vss iref lg=2.67n lgscale=1
* ESD pair at the pad: its capacitance is part of the input match (sizing/).
* LG: series gate coil; with LS and Cdc + Cgs it turns the pad's shunt capacitance into 50 ohm.
Xlg    rfin g coil l={lg*lgscale}
* LS: source degeneration; sets the real part R' = wT*LS + losses.
Xls    s vss coil l=0.115n
* LD: drain coil to the filtered core rail; shunt arm of the output L-section with Cout.
Xld    vddc d coil l=2.28n
Xcore  rfin g s d rfout vdd vddc vss iref g1 gc vg1 vg2 x y r k f core
Xdecap vdd vddc vss decap

* Estimated wire loads (estimates, not extracted): the kit's parasitic elements, which
* scale with its corners. Replaced by extraction once the core is drawn.
* rfin: bond pad (80 um, TopMetal2) and the strap to the ESD pair and LG.
Xw_rfin rfin vss cparasitic c=40f
* g: the strap from LG's port to Cdc.
Xw_g    g vss cparasitic c=10f
* s: M1's source bus to LS's port.
Xw_s    s vss cparasitic c=15f
* d: M2's drain bus to LD's port and Cout.
Xw_d    d vss cparasitic c=15f
* rfout: the strap from Cout to the output pad.
Xw_out  rfout vss cparasitic c=40f
.ends matchguard
