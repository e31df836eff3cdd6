sp: matchguard S-parameters, 50 ohm ports at rfin and rfout, supply through the bond wire
* Port 1 at rfin behind a 100 nF bench cap, so the pad keeps the DC the DUT gives it (its ESD
* diodes set it). Port 2 straight on rfout: the DUT's own Cout blocks DC there, so no DC flows in
* the port, and a bench cap would leave rfout with no DC path at all.
* Three sweeps, each written with wrs2p (Touchstone, 50 ohm) into the run folder:
*   sp_dec.s2p   dec 200 from 0.1 GHz; the stop, 20.3 GHz, puts one point past 20 GHz
*                (20.18 GHz, after 19.95), so the K and |delta| band is covered to its edge
*   sp_fine.s2p  lin 2 MHz steps, 0.5 to 3 GHz    bond-wire/decap ring near 1.5 GHz, whose K dip
*                                                 can be 20 to 130 MHz wide (design-review F1)
*   sp_band.s2p  lin 10 MHz steps, 5.7 to 5.9 GHz S21 at 5.8 GHz, largest S11 in the band; both
*                                                 edges and 5.8 GHz are grid points
* `python3 -m matchguard.post sp` reads the three files and prints s21_db, s11_max_db, k_min,
* delta_max and k_min_ghz. This deck prints vdd_die_v, the die's vdd at the operating point
* (the supply bench must print the same).
.include ../circuit/matchguard.sp
.include parts/bondwire.sp
.csparam Rbase=50

Vsup sup 0 {vdd}
Xbw  sup vdd bondwire
Iref sup iref 200u
Vp1  p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1  p1 rfin 100n
Vp2  rfout 0 dc 0 ac 1 portnum 2 z0 50
* lgscale: the LG tolerance rows set it to 0.85 and 1.15
.param lgscale=1
Xdut rfin rfout vdd 0 iref matchguard lgscale={lgscale}

.control
set num_threads=1
op
let vdie = v(vdd)
* die vdd kept in a shell variable: the sweeps below open new plots
set vdie_s = "$&vdie"
sp dec 200 1e8 2.03e10
wrs2p sp_dec.s2p
sp lin 1251 5e8 3e9
wrs2p sp_fine.s2p
sp lin 21 5.7e9 5.9e9
wrs2p sp_band.s2p
* the last sweep's S21 must exist, or this line errors and voids the run
let s21chk = S_2_1[10]
echo "vdd_die_v = $vdie_s"
.endc
.end
