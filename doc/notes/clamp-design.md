# Clamp: design record

The clamp (`circuit/clamp.sp`) is an RC-triggered nmos power clamp from vdd to vss. The detector
(R1, C1, tau1 about 45 ns) lags the rail on a fast edge, the inverter MP, MN drives MC's gate gc
to the rail, and MC (sg13_lv_nmos, 2400 um, L = 0.13 um, 480 fingers of 5 um) carries the ESD
current. A keeper (MK with gate gc, in series with MR with gate r) then holds x low, so MC stays
on after the detector has recharged.

The keeper is armed by a power-up timer. MT, a long pmos with its gate at vss, charges C2 (node y)
from the rail, and the release inverter MPR, MNR turns y into r, which is the rail while y is low.
Every rise of the rail from 0 V therefore arms the keeper, and MT disarms it once the rail has
stayed up. Because MT's current falls steeply with the rail, y stays under 0.1 V for 2 us of a
2 kV HBM discharge, whose rail is 0.3 to 0.7 V after the first 300 ns, but trips the inverter
within 3.2 us on a powered rail. MPF then snaps y to the rail, so neither MT nor the inverter
draws current at rest. R3 (100 kohm) holds gc at vss while the rail is below the inverter's
threshold in a power-up; without it the armed keeper latched in a 1 us ramp at ff_hot.

Each time the clamp fires, gc's rising edge, through CF and RF (tau about 50 ns), turns on MS,
which pulls y low and so re-arms the keeper. This covers a second discharge on a floating rail
that still holds the first one's charge, where the power-up timer has already run out. On a
powered rail MT charges y again, so the hold still ends.

In a 1 us ramp or a 100 mV, 1 ns step x stays within about 60 mV of the rail, gc stays low and
the armed keeper has nothing to hold. On a powered rail the clamp fires only on an edge fast
enough for the detector, such as a hot plug. It then holds for 1.3 to 3.2 us, drawing about 1 A
from the supply, and lets go when y trips the inverter. An HBM discharge into the pad of the
powered IP does not fire it, because the supply holds the rail, which rises by about 0.2 V.

## Devices

| device | kit device | w | l | ng | role and reason for the size |
|---|---|---|---|---|---|
| R1 | rppd | 0.5 um | 60 um | b = 3 (4 legs, about 127 kohm) | detector: tau1 = 127 kohm x 0.36 pF (C1 and the inverter's gates), about 45 ns |
| C1 | cap_cmim | 13 um | 13 um | | detector, 0.26 pF |
| MP | sg13_lv_pmos | 60 um | 0.13 um | 12 | driver: charges MC's gate (about 4 pF) within the pulse's 10 ns rise; its off current adds to the rest leakage |
| MN | sg13_lv_nmos | 10 um | 0.13 um | 2 | driver |
| R3 | rppd | 0.5 um | 48 um | b = 3 (4 legs, about 100 kohm) | gc pull-down below the inverter's threshold in a power-up, where gc otherwise floats up and the armed keeper can latch (ff_hot) |
| MK | sg13_lv_nmos | 20 um | 0.13 um | 4 | keeper, in series with MR; 20 um each so that they beat R1 at the end of an HBM discharge, when the rail is down to 0.3 V |
| MR | sg13_lv_nmos | 20 um | 0.13 um | 4 | keeper release |
| MT | sg13_lv_pmos | 0.5 um | 10 um | 1 | timer charge, gate at vss |
| C2 | cap_cmim | 57 um | 57 um | | timer, 4.9 pF |
| MPR | sg13_lv_pmos | 0.5 um | 5 um | 1 | release inverter, long and weak; MPR outweighs MNR so that r stays high at a low rail |
| MNR | sg13_lv_nmos | 0.5 um | 20 um | 1 | release inverter |
| MPF | sg13_lv_pmos | 0.5 um | 0.5 um | 1 | timer snap: without it y creeps up to the rail through MT in triode, and the inverter still draws 0.3 to 0.7 uA 4 us after a power-up (85 C) |
| CF | cap_cmim | 18 um | 18 um | | re-arm edge, 0.49 pF |
| RF | rppd | 0.5 um | 48 um | b = 3 (4 legs, about 100 kohm) | re-arm edge, about 50 ns with CF |
| MS | sg13_lv_nmos | 2 um | 0.13 um | 1 | re-arm; 2 um outweighs MPF, which holds y up while r is low |
| MC | sg13_lv_nmos | 2400 um | 0.13 um | 480 | main device: 480 fingers of 5 um carry 1.3 A at 1.48 V at ss_hot (1.5 V allowed); the leakage row (10 uA at ff, 85 C) keeps W from growing, and a longer L leaks more |

## Ports

| port | net |
|---|---|
| vdd, vss | rails |
| gc | MC's gate |
| x | detector node, the inverter's input |
| y | timer node (C2) |
| r | keeper release gate, the release inverter's output |
| k | between MK and MR |
| f | MS's gate, the re-arm edge |

gc, x, y, r, k and f are ports so that the benches can probe them through `core` after extraction;
`core` and the `Xcore` line of `circuit/matchguard.sp` carry them.

## Figures

Schematic with estimated wire loads, 2026-12-22, from
`signoff sim signoff/matchguard.toml BENCH --corner C --samples 0`:

| bench, figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| hbm rail_peak_v | 1.24 | 1.42 | 1.33 | 1.14 | 1.18 |
| hbm clamp_dev_peak_v | 1.24 | 1.42 | 1.33 | 1.14 | 1.18 |
| hbm rail_end_v | 0.639 | 0.616 | 0.943 | 0.692 | 0.332 |
| hbm vgs_peak_v | 2.42 | 2.61 | 2.65 | 2.26 | 2.18 |
| hbm clamp_on_ns | 651 | 700 | 1130 | 625 | 484 |
| hbm_repeat rail_peak_v | 1.24 | 1.42 | 1.44 | 1.14 | 1.18 |
| hbm_powered clamp_after_ua | 5.9e-03 | 8.0e-03 | 5.8e-03 | 3.9e-03 | 6.8e-03 |
| hbm_powered plug_after_ua | 6.6e-05 | 3.4e-05 | 2.3e-04 | 1.0e-04 | 2.3e-04 |
| hbm_powered plug_hold_us | 2.02 | 3.20 | 2.44 | 1.30 | 1.76 |
| ramp clamp_peak_ma | 0.022 | 3.0e-03 | 3.4e-03 | 0.035 | 0.031 |
| ramp step_clamp_peak_ma | 0.162 | 0.159 | 0.180 | 0.163 | 0.171 |
| ramp step_gc_peak_v | 6.0e-03 | 8.0e-03 | 6.8e-03 | 4.9e-03 | 6.3e-03 |
| leakage clamp_ua (85 C, 1.32 V) | 1.56 | 0.160 | 0.160 | 7.08 | 7.08 |
| esd_ps vgs_peak_v | 2.62 | 2.83 | 2.84 | 2.43 | 2.36 |
| esd_ps rail_peak_v | 1.28 | 1.47 | 1.37 | 1.17 | 1.22 |
| esd_ps clamp_on_ns | 119 | 119 | 121 | 119 | 119 |
| esd_pd vgs_peak_v | 1.68 | 1.69 | 1.76 | 1.66 | 1.60 |
| esd_nd vgs_peak_v | 2.27 | 2.30 | 2.38 | 2.23 | 2.14 |
| esd_ns vgs_peak_v | 2.29 | 2.32 | 2.39 | 2.25 | 2.17 |

The crossing corners, from `signoff sim crossings/crossings.toml BENCH --corner C --samples 0`
(the last line adds `--at temp=85 --at vdd=1.32`, the conditions of the leakage row):

| bench, figure | ss_cold_hv | ss_bcs_cold | ss_bcs_hot | ff_hot_lv | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| hbm rail_peak_v | 1.33 | 1.32 | 1.41 | 1.18 | 1.14 | 1.18 |
| hbm clamp_dev_peak_v | 1.33 | 1.32 | 1.41 | 1.18 | 1.14 | 1.18 |
| hbm rail_end_v | 0.943 | 1.11 | 0.733 | 0.332 | 0.586 | 0.269 |
| hbm vgs_peak_v | 2.65 | 2.46 | 2.40 | 2.18 | 2.45 | 2.37 |
| hbm clamp_on_ns | 1130 | 1075 | 727 | 484 | 603 | 483 |
| hbm_repeat rail_peak_v | 1.44 | 1.41 | 1.41 | 1.18 | 1.14 | 1.18 |
| hbm_powered clamp_after_ua | 5.0e-03 | 4.5e-03 | 6.3e-03 | 6.0e-03 | 5.8e-03 | 7.9e-03 |
| hbm_powered plug_after_ua | 1.4e-05 | 5.2e-04 | 2.7e-04 | 2.3e-06 | 1.7e-04 | 9.6e-05 |
| hbm_powered plug_hold_us | 1.79 | 2.01 | 2.64 | 2.14 | 1.59 | 2.14 |
| ramp clamp_peak_ma | 0.032 | 0.018 | 2.9e-03 | 0.022 | 0.036 | 0.032 |
| ramp step_clamp_peak_ma | 0.160 | 0.170 | 0.166 | 0.174 | 0.157 | 0.164 |
| ramp step_gc_peak_v | 4.6e-03 | 7.0e-03 | 8.2e-03 | 8.0e-03 | 4.8e-03 | 6.1e-03 |
| leakage clamp_ua (own temperature and supply) | 2.3e-03 | 8.3e-04 | 0.136 | 6.09 | 0.050 | 7.08 |
| leakage clamp_ua (85 C, 1.32 V) | 0.160 | 0.160 | 0.160 | 7.08 | 7.08 | 7.08 |

In every hbm run the rail's peak is the first one, at the current's peak near 20 ns; the clamp
holds until the current has fallen under about 1 mA (1.0 to 1.5 us) and lets go when the keeper
can no longer beat R1 at a rail of 0.25 to 0.5 V. clamp_on_ns counts only while the rail is above
0.5 V, so it ends earlier than the hold. clamp_dev_peak_v equals the rail's peak: no clamp
node leaves the range of the rails. hbm_repeat fires a second discharge 20 us after the first, on
the rail the first one left (0.27 to 1.11 V, rail_end_v); it has no row.

ramp clamp_peak_ma is the cell's whole supply current. It is 3 to 36 uA, set by C2's charge
through MPF when the timer snaps, 1 to 3 us into the run; MC's gate stays under 10 mV. In the
step gc rises by at most 8.3 mV, so MC stays off and step_clamp_peak_ma is displacement current
into the capacitors and MC's drain junction.

## Limits of what was run

The ramp and leakage figures above were taken on the clamp cell's schematic alone; the benches
now instantiate the drawn core. No mismatch runs. The ESD and hbm figures depend on
the cascode and ESD cells as they stood on 2026-12-22. A device held at 0 V between power-downs
leaves y to discharge through junction leakage; the re-arm by MS covers a discharge soon after a
power-down as it covers a second discharge (simulated only for the latter).

## Failures met on the way

See the notes `clamp-hbm-hold.md`, `clamp-armed-keeper-latch.md`, `clamp-timer-rest-current.md`,
`clamp-benches-unknown-subckt.md`, `clamp-second-discharge.md` and `hbm-benches-setup.md`.
