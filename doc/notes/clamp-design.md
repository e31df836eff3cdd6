# Clamp: design record and the failures met on the way

The clamp (`circuit/clamp.sp`): an R1/C1 detector (31 kohm rppd, 1.0 pF cap_cmim, tau1 about
31 ns at tt), one inverter (MP 60 um, MN 10 um) driving MC (sg13_lv_nmos, 2400 um, L = 0.13 um,
480 fingers), and a hold: keeper MK (gate gc) in series with release MR (gate y) from x to vss,
with a second timer C2 (vdd to y, 2.5 pF) and R2 (y to vss, 100 kohm), tau2 about 250 ns.
At rest and in slow ramps y sits near 0 and gc is low, so the keeper can't latch: it holds only
while y, which always decays to 0, is high.

## Figures (schematic with estimated wire loads; `signoff sim ... --samples 0`, 2026-12-22)

| bench, figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| leakage clamp_ua (85 C, 1.32 V) | 1.54 | 0.156 | 0.156 | 7.01 | 7.01 |
| ramp clamp_peak_ma | 0.0084 | 0.0086 | 0.0093 | 0.0093 | 0.037 |
| ramp step_clamp_peak_ma | 0.154 | 0.156 | 0.155 | 0.153 | 0.163 |
| esd_ps rail_peak_v (clamp drop + rail) | 1.28 | 1.47 | 1.36 | 1.17 | 1.22 |
| esd_ps clamp_on_ns | 118.9 | 119.0 | 119.5 | 118.8 | 118.7 |

step_clamp_peak_ma is the cell's whole supply current, mostly displacement current into C2, C1
and MC's drain junction: MC's gate rose 6 mV in the step at tt (standalone copy of the deck with
the gate saved, /tmp). clamp_on_ns covers the whole 120 ns pulse; the rail falls below 0.5 V as
soon as the pad current stops, so the bench can't show the hold beyond it.

Hold after a 10 ns supply edge (0 to vdd through 10 ohm, clamp alone, plain ngspice in /tmp, not a
bench; time MC's gate spends above half the rail): tt 227 ns, ss_hot 228 ns, ss_cold 168 ns,
ff_cold 209 ns, ff_hot 259 ns. The architecture asks >= 150 ns at ff (bcs).

## Failures and fixes

1. Hold too short in the cold. With C2 = 2.0 pF (tau2 200 ns) the edge test gave 127 ns at
   ss_cold: MR's threshold is highest there, so y lets go early, only 7 ns past the 120 ns pulse.
   Fix: C2 = 2.5 pF (tau2 250 ns): 168 ns at ss_cold. In a 1 us ramp y then peaks at 0.26 to
   0.31 V, below MR's threshold, and MK is off anyway because gc stays low.
2. clamp_on_ns counted a dead rail. The first definition (gate above half the rail and above
   0.3 V) gave 399 ns at ss_cold: after the pulse the floating rail discharges through MC down to
   about its threshold and the gate follows it. Fix: count only while the rail is above 0.5 V.
3. The ramp bench printed its measures. `meas` prints "iramp = ..." lines, which signoff reads as
   figures; ngspice also has no `sum` function. Fix: no `meas`; the run is split at 2.9 us by
   index (`vecmax((time lt 2.9e-6) * vector(n))`) and the peaks taken with `vecmax` on slices.
4. clamp_peak_ma is small (8 uA at tt, printed as 0.0084 mA), which signoff flags as a possible
   missing unit prefix. The value is right; the bench entry needs `as_printed = ["clamp_peak_ma"]`
   in the project's configuration (the lead's file).

## Limits of what was run

Leakage is the clamp cell alone (its supply current), not the whole IP. No mismatch runs. The
ESD figures depend on the lead's cascode cell as it stood on 2026-12-22 (Vgs is Cdc, RB and Cgs
dividing the pad voltage).
