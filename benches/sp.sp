sp: matchguard S-parameters, 50 ohm ports at rfin and rfout, supply through the bond wire
.include ../circuit/matchguard.sp
.include parts/bondwire.sp
.csparam Rbase=50

Vsup sup 0 {vdd}
Xbw  sup vdd bondwire
Iref sup iref 200u
* port 1 AC coupled, so the pad keeps the DC its diodes set
Vp1  p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1  p1 rfin 100n
* Port 2 sits straight on rfout, because Cout already blocks DC and a bench cap would float rfout.
Vp2  rfout 0 dc 0 ac 1 portnum 2 z0 50
* set by the LG tolerance rows
.param lgscale=1
Xdut rfin rfout vdd 0 iref matchguard lgscale={lgscale}

.control
set num_threads=1
op
let vdie = v(vdd)
let vpad = v(rfin)
* kept in shell variables, since the sweeps open new plots
set vdie_s = "$&vdie"
set vpad_s = "$&vpad"
* K band, one point past 20 GHz
sp dec 200 1e8 2.03e10
wrs2p sp_dec.s2p
* supply ring, 2 MHz steps
sp lin 1251 5e8 3e9
wrs2p sp_fine.s2p
* S11 band, 5.8 GHz on the grid
sp lin 21 5.7e9 5.9e9
wrs2p sp_band.s2p
* A missing S21 makes this line error and void the run.
let s21chk = S_2_1[10]
* die vdd, equal to the supply bench's
echo "vdd_die_v = $vdie_s"
* the pad's DC, held by Rpd through LG
echo "pad_dc_v = $vpad_s"
.endc
.end
