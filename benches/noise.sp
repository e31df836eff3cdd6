noise: matchguard noise figure at 5.8 GHz
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

Vsup sup 0 {vdd}
Xbw  sup vdd bondwire
Iref sup iref 200u
Vin  src 0 dc 0 ac 1
* The source is noiseless and the post step counts it at 290 K, because ngspice 45 gives a
* resistor with temp=16.85 the noise of 317 K.
Rs   src rfin_x 50 noisy=0
* AC coupling, the pad keeps its own DC
Cin  rfin_x rfin 100p
* load noise not counted
Rl   rfout 0 50 noisy=0
Xdut rfin rfout vdd 0 iref matchguard

.control
set num_threads=1
* 3 to 9 GHz in 100 MHz steps for the datasheet's curve; 5.8 GHz is a grid point
noise v(rfout) Vin lin 61 3e9 9e9
setplot noise1
* A failed analysis leaves no vector, so wrdata errors and voids the run.
wrdata noise.txt inoise_spectrum
.endc
.end
