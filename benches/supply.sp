supply: matchguard supply rejection, one 3-port S-parameter run (rfin, rfout, supply)
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

Vsup sup 0 {vdd}
* The supply port sits behind a bias tee, so the die's DC current stays out of its 50 ohm.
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
* kept in a shell variable, since the sweep opens a new plot
set vdie_s = "$&vdie"
sp lin 21 5.7e9 5.9e9
* wrs2p writes 2-ports only: the nine S-parameters go out row by row
wrdata supply_s.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
* A missing S23 makes this line error and void the run.
let s23chk = S_2_3[10]
* die vdd, equal to the sp bench's
echo "vdd_die_v = $vdie_s"
.endc
.end
