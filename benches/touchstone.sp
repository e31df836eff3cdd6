touchstone: matchguard S-parameters and noise parameters for a Touchstone file
* The IP as the sp bench has it: port 1 at rfin behind a 100 nF bench cap, port 2 straight on
* rfout, 50 ohm, supply through the bond wire, iref from an ideal 200 uA source.
* One sweep, 0.1 to 20 GHz in 50 MHz steps (5.8 GHz on the grid), with sp's noise flag, so
* ngspice adds NFmin, Rn and SOpt to the S-parameters. It refers NFmin and Rn to the circuit's
* temperature; `python3 -m matchguard.post touchstone` reads that temperature from the run's log,
* refers both to 290 K and writes matchguard.s2p with its noise block (doc/notes/touchstone-noise.md).
* No row reads this bench; `make touchstone` runs it.
.include ../circuit/matchguard.sp
.include parts/bondwire.sp
.csparam Rbase=50

Vsup sup 0 {vdd}
Xbw  sup vdd bondwire
Iref sup iref 200u
Vp1  p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1  p1 rfin 100n
Vp2  rfout 0 dc 0 ac 1 portnum 2 z0 50
Xdut rfin rfout vdd 0 iref matchguard

.control
set num_threads=1
op
sp lin 399 1e8 2e10 1
* a failed sweep leaves no vectors: wrdata then errors and voids the run
set wr_singlescale
set wr_vecnames
wrdata touchstone.txt S_1_1 S_1_2 S_2_1 S_2_2 NFmin Rn SOpt
.endc
.end
