noise: matchguard noise figure at 5.8 GHz from .noise
* Source: a 50 ohm resistor with noisy=0, so inoise holds the amplifier's noise alone and
* NF = 10 log10(1 + inoise^2 / (4 k T0 50 ohm)) takes the source at exactly T0 = 290 K whatever
* the corner's temperature (design-review F3). The architecture's `temp=16.85` on the source was
* measured to give 317 K in this ngspice (doc/notes/noise-source-temperature.md), 0.25 dB high.
* Load: 50 ohm with noisy=0, so the load's noise is not counted (F3).
* Supply through the 1 nH bond wire; iref from an ideal 200 uA bench source on the bench supply.
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

Vsup sup 0 {vdd}
Xbw  sup vdd bondwire
Iref sup iref 200u
Vin  src 0 dc 0 ac 1
Rs   src rfin_x 50 noisy=0
* AC coupling of the bench source: a large cap so the pad's DC is the DUT's own
Cin  rfin_x rfin 100p
Rl   rfout 0 50 noisy=0
Xdut rfin rfout vdd 0 iref matchguard

.control
set num_threads=1
* 3 to 9 GHz in 100 MHz steps for the datasheet's curve; 5.8 GHz is a grid point
noise v(rfout) Vin lin 61 3e9 9e9
setplot noise1
* input-referred noise (V/sqrt(Hz), referred to the 50 ohm source); `python3 -m matchguard.post
* noise_quiet` prints nf_db = 10 log10(1 + inoise^2 / (4 k 290 K 50 ohm)). A failed analysis leaves no
* vector: wrdata then errors and the run is void.
wrdata noise.txt inoise_spectrum
.endc
.end
