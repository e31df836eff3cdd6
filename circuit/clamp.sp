* clamp: RC-triggered power clamp of matchguard, vdd to vss (first cut).
* Ports: vdd vss gc (MC's gate, a port so the ESD benches can probe it after extraction)
*
* Detector R1 (vdd to x) and C1 (x to vss): on a fast rail edge x lags the rail, the inverter
* (MP, MN) drives gc to the rail and MC conducts. At rest x = vdd, gc = 0 and MC is off.
* Hold: keeper MK (gate gc) in series with release MR (gate y) pulls x low while gc is high
* and y is high. Timer C2 (vdd to y) and R2 (y to vss) lifts y on the edge and lets it decay;
* when y falls below MR's threshold the keeper lets go, x recharges through R1 and MC turns
* off. At rest and in a slow ramp y stays near 0 (about S*tau2), so the keeper cannot latch.
* There is no DC path from vdd to vss but the off devices' leakage.
.subckt clamp vdd vss gc
* ---- detector: tau1 = R1*C1 = 31 kohm * 1.0 pF = 31 ns at tt (25 ns at bcs, 38 ns at wcs).
* Short, so a 1 us ramp leaves x only S*tau1 = 40 mV below the rail (MP stays off).
* R1: 260 ohm/sq rppd, 0.5 um wide, 60 um long = 120 squares.
XR1  vdd x  vss rppd w=0.5u l=60u b=0
* C1: 26 um x 26 um cap_cmim = 1.0 pF; the inverter's gates add about 0.1 pF.
XC1  x   vss cap_cmim w=26u l=26u
* ---- driver: one inverter from x to gc. MP charges MC's gate (an estimated 4 pF) within the pulse's
* 10 ns rise; MP is kept to 60 um because its off current adds to the rest leakage.
XMP  gc x vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12
* MN holds gc at 0 at rest (on, gate at vdd), and pulls gc down at release.
XMN  gc x vss vss sg13_lv_nmos w=10u l=0.13u ng=2
* ---- hold: keeper MK and release MR in series from x to vss. 4 um each sink well over the
* 50 uA that R1 can supply, so x stays low while both are on.
XMK  x  gc k  vss sg13_lv_nmos w=4u l=0.13u ng=1
XMR  k  y  vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* ---- hold timer: tau2 = R2*C2 = 100 kohm * 2.5 pF = 250 ns at tt (205 ns at bcs). After an edge
* y starts near the rail and MR holds until y falls to about 0.45 V: roughly 0.8 to 1.2*tau2.
* In a 1 us ramp to 1.32 V, y sits near S*tau2 = 0.33 V or less; MK is off then anyway (gc = 0).
* R2: rppd 0.5 um x 192 um = 385 squares. C2: 41 um x 41 um cap_cmim = 2.5 pF.
XC2  vdd y   cap_cmim w=41u l=41u
XR2  y   vss vss rppd w=0.5u l=192u b=0
* ---- main device: sg13_lv_nmos, L = 0.13 um (longer L leaks more). W = 2400 um, 480 fingers
* of 5 um: 1.3 A across the whole cell at 1.48 V at ss_hot (budget 1.5 V); the cell's rest current
* is 7.0 uA at ff, 85 C, 1.32 V (the leakage row is 10 uA), so W cannot grow much.
XMC  vdd gc vss vss sg13_lv_nmos w=2400u l=0.13u ng=480
.ends clamp
