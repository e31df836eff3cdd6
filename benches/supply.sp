supply: matchguard supply rejection, one 3-port S-parameter run (rfin, rfout, supply)
* Port 1 at rfin behind a 100 nF bench cap (the pad keeps its own DC); port 2 straight on rfout
* (the DUT's Cout blocks DC); port 3 drives the supply: a 50 ohm port, DC 0, joined through a
* bench bias tee (10 nF to the port, 10 uH feed from {vdd}) to the tee node, then the 1 nH bond
* wire to the die's vdd. The tee keeps the die's DC current out of the port's 50 ohm, so the
* DUT is biased as in the sp bench (design-review F2); vdd_die_v, the die's vdd at the operating
* point, must equal the sp bench's.
* One lin sweep, 5.7 to 5.9 GHz in 10 MHz steps (21 points, 5.8 GHz on the grid). ngspice's
* wrs2p writes 2-ports only, so the nine S-parameters go out row-major with wrdata into
* supply_s.txt (each vector as the columns freq re im). `python3 -m matchguard.post supply`
* prints rejection_db = 20log|S21| - 20log|S23| at 5.8 GHz.
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

Vsup sup 0 {vdd}
* bench bias tee: DC feed and the port's coupling cap
Lfeed sup tee 10u
Ctee  p3 tee 10n
Vp3   p3 0 dc 0 ac 1 portnum 3 z0 50
Xbw   tee vdd bondwire
Iref  sup iref 200u
Vp1   p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1   p1 rfin 100n
Vp2   rfout 0 dc 0 ac 1 portnum 2 z0 50
Xdut  rfin rfout vdd 0 iref matchguard

.control
set num_threads=1
op
let vdie = v(vdd)
* die vdd kept in a shell variable: the sweep below opens a new plot
set vdie_s = "$&vdie"
sp lin 21 5.7e9 5.9e9
wrdata supply_s.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
* the sweep's S23 must exist, or this line errors and voids the run
let s23chk = S_2_3[10]
echo "vdd_die_v = $vdie_s"
.endc
.end
