sp_off: matchguard S-parameters with iref open, 50 ohm ports at rfin and rfout, supply through the bond wire
.include ../circuit/matchguard.sp
.include parts/bondwire.sp
.csparam Rbase=50

Vsup sup 0 {vdd}
Xbw  sup vdd bondwire
* iref left open; 1 Gohm stands for the pin's off-state load
Roff iref 0 1G
* port 1 AC coupled, so the pad keeps the DC its diodes set
Vp1  p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1  p1 rfin 100n
* Port 2 sits straight on rfout, because Cout already blocks DC and a bench cap would float rfout.
Vp2  rfout 0 dc 0 ac 1 portnum 2 z0 50
Xdut rfin rfout vdd 0 iref matchguard

.control
set num_threads=1
op
* the off state the sweep is taken in: clamp gate, M1's bias and the cascode gate
let vdie = v(vdd)
let vgc = v(xdut.gc)
let vvg1 = v(xdut.vg1)
let vvg2 = v(xdut.vg2)
set vdie_s = "$&vdie"
set vgc_s = "$&vgc"
set vg1_s = "$&vvg1"
set vg2_s = "$&vvg2"
* band, 5.8 GHz on the grid
sp lin 21 5.7e9 5.9e9
wrs2p sp_off_band.s2p
let s11 = db(S_1_1)
let s12 = db(S_1_2)
let s21 = db(S_2_1)
let s11c = s11[10]
let s12c = s12[10]
let s21c = s21[10]
let s11max = vecmax(s11)
let s12max = vecmax(s12)
echo "s11_db = $&s11c"
echo "s12_db = $&s12c"
echo "s21_db = $&s21c"
echo "s11_max_db = $&s11max"
echo "s12_max_db = $&s12max"
echo "vdd_die_v = $vdie_s"
echo "gc_v = $vgc_s"
echo "vg1_v = $vg1_s"
echo "vg2_v = $vg2_s"
.endc
.end
