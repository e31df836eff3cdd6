# Clamp: design record

The clamp (`circuit/clamp.sp`) is an RC-triggered nMOS power clamp from vdd to vss. The detector
(R1, C1, tau1 about 45 ns) lags the rail on a fast edge. A three-stage driver (MP1 and MN1, MP2
and MN2, MP and MN) turns x into MC's gate gc, and MC (sg13_lv_nmos, 2400 um, L = 0.13 um, 480
fingers of 5 um) carries the ESD current. A keeper (MK with gate gc, in series with MR, gate r, or
MRF, gate f) then holds x low, so MC stays on after the detector has recharged.

The first stage is wide against a weak pull-down, so n1 swings when the rail has risen about 0.4 V
above x. This matters from a powered state, where x already sits at vdd and only the rail's rise
drives MP1. MN, the last stage's pull-down, is weak, so MC lets go over some 100 ns. A faster
release on a supply behind 5 ohm or more lifts the rail fast enough to fire the detector again.

The hold is armed by the timer node y. RT (an rppd from vdd, with MT beside it) charges C2, and the
release inverter MPR, MNR turns y into r, which is high while y is under about half the rail.
Because RT's current follows the rail and the inverter trips near half of it, the hold lasts 0.4
to 0.75 us whether the rail is at 1.3 V or held at 0.5 V by a supply's resistance. MPF then snaps
y to the rail, so nothing draws at rest. Every rise of the rail from 0 V arms the keeper. Each
firing re-arms it, because n1's rising edge, through CF and RF (about 50 ns), turns on MS and MRF.
MS pulls y low, and MRF holds the keeper from the first ns, before r has risen.

A hold this short ends while an HBM discharge into a floating rail still carries 10 to 60 mA.
The level hold drains that tail. While r2 is high, that is while y is more than a pMOS threshold
under the rail (about 1.6 times the hold after each firing), MK2 and two long diode-connected
nMOS pull x down whenever the rail passes about 1.6 V, and the clamp fires again. On a powered rail
the level hold ends with r2, so a fired clamp always lets go.

In a 1 us ramp or a 100 mV, 1 ns step x stays within about 60 mV of the rail, gc stays low and
the armed keeper has nothing to hold. On a powered rail the clamp fires on an edge fast enough
for the detector (a hot plug or a power switch) and on an ESD discharge into the pad. After a
supply edge it holds for 0.4 to 0.75 us and lets go. After a discharge into the powered IP it
holds until the supply can take the rest.

## Devices

| device | kit device | w | l | ng | role and reason for the size |
|---|---|---|---|---|---|
| R1 | rppd | 0.5 um | 60 um | b = 3 (about 127 kohm) | detector: tau1 = 127 kohm x 0.36 pF, about 45 ns |
| C1 | cap_cmim | 13 um | 13 um | | detector, 0.26 pF |
| MP1 | sg13_lv_pmos | 32 um | 0.13 um | 8 | first stage, wide: n1 swings at about 0.4 V of rail rise |
| MN1 | sg13_lv_nmos | 0.5 um | 2 um | 1 | first stage pull-down, weak |
| MP2, MN2 | pmos, nmos | 2 um, 6 um | 0.13 um | 1, 2 | second stage |
| MP | sg13_lv_pmos | 120 um | 0.13 um | 24 | last stage: charges MC's gate (about 4 pF) within a discharge's rise |
| MN | sg13_lv_nmos | 0.5 um | 2 um | 1 | last stage pull-down, weak, so the release is slow |
| R3 | rppd | 0.5 um | 48 um | b = 3 (about 100 kohm) | holds gc at vss below the driver's threshold in a power-up |
| MK, MR | sg13_lv_nmos | 20 um | 0.13 um | 4 | keeper and its release; 20 um to beat R1 at a 0.3 V rail |
| MRF | sg13_lv_nmos | 20 um | 0.13 um | 5 | keeper on f, holds from the first ns of a firing |
| MP3, MN3 | pmos, nmos | 2 um, 0.5 um | 0.13 um, 4 um | 1 | r2: high while y is more than a pMOS threshold under the rail |
| MK2 | sg13_lv_nmos | 4 um | 0.13 um | 1 | level hold, gate r2 |
| MD1, MD2 | sg13_lv_nmos | 0.5 um | 4 um | 1 | level hold's diodes; at 1 um by 1 um the trip fell under 1.32 V at ff_wcs_hot |
| RT | rppd | 0.5 um | 30 um | b = 5 (about 127 kohm) | timer charge, follows the rail |
| MT | sg13_lv_pmos | 0.5 um | 10 um | 1 | timer charge at a high rail, gate at vss |
| C2 | cap_cmim | 57 um | 57 um | | timer, 4.9 pF |
| MPR | sg13_lv_pmos | 0.5 um | 5 um | 1 | release inverter, long and weak |
| MNR | sg13_lv_nmos | 0.5 um | 20 um | 1 | release inverter |
| MPF | sg13_lv_pmos | 0.5 um | 2 um | 1 | snaps y to the rail; long, so that MS wins at a 4 V rail |
| CF | cap_cmim | 13 um | 13 um | | re-arm edge from n1, 0.26 pF |
| RF | rppd | 0.5 um | 96 um | b = 3 (about 200 kohm) | re-arm edge, about 50 ns with CF |
| MS | sg13_lv_nmos | 8 um | 0.13 um | 2 | re-arm, pulls C2 down within the edge on the extraction |
| MC | sg13_lv_nmos | 2400 um | 0.13 um | 480 | main device: 1.48 V at 1.3 A (ss_hot); the leakage row caps W |

## Ports

| port | net |
|---|---|
| vdd, vss | rails |
| gc | MC's gate |
| x | detector node, the first stage's input |
| y | timer node (C2) |
| r | keeper release gate, the release inverter's output |
| k | between MK and MR |
| f | MS's and MRF's gate, the re-arm edge |

gc, x, y, r, k and f are ports so that the benches can probe them through `core` after
extraction. The driver's inner nodes (n1, n2) and the level hold's (r2, h1, h2) are not ports,
so the hbm benches' largest clamp-device voltage does not include them; they are inverter
outputs and diode nodes between the rails.

## Figures

Extracted core, from `signoff run signoff/matchguard.toml` on 2026-12-23 (decap as schematic,
coils as Q = 10 models):

| bench, figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| hbm rail_peak_v | 1.89 | 1.65 | 1.71 | 2.18 | 1.94 |
| hbm_repeat rail_peak_v | 2.6 | 2.43 | 2.58 | 2.78 | 1.98 |
| hbm_powered rail_peak_v, worst of 1, 5, 20 ohm | 1.91 | 1.85 | 1.93 | 1.98 | 1.87 |
| hbm_powered vgs_peak_v, worst | 3.56 | 3.7 | 3.79 | 3.73 | 3.34 |
| hbm_powered clamp_after_ua, worst | 0.054 | 0.149 | 0.728 | 0.122 | 0.134 |
| supply_edge clamp_on_us, worst of six edges | 0.617 | 0.745 | 0.731 | 0.501 | 0.571 |
| supply_edge vdd_min_v, worst | 1.13 | 1.01 | 1.01 | 1.24 | 1.24 |
| esd_powered vgs_ps_v | 3.76 | 3.92 | 3.97 | 3.65 | 3.57 |
| esd_powered vgs_pd_v | 3.76 | 3.7 | 3.81 | 3.8 | 3.7 |
| esd_powered vgs_nd_v | 2.66 | 2.66 | 2.67 | 2.65 | 2.65 |
| esd_powered vgs_ns_v | 2.66 | 2.67 | 2.67 | 2.65 | 2.65 |
| esd_ps vgs_peak_v | 3.41 | 3.56 | 3.55 | 3.32 | 3.28 |
| leakage clamp_ua (85 C, 1.32 V) | 1.66 | 0.17 | 0.17 | 8.31 | 8.31 |
| ramp clamp_peak_ma | 0.0131 | 0.0131 | 0.0129 | 0.013 | 0.0478 |

The crossing corners, from `signoff sim crossings/crossings.toml hbm_powered supply_edge
esd_powered hbm ramp leakage --samples 0` on the same extraction, are within their limits except
hbm at ss_bcs_cold and ss_bcs_hot (2.74 and 2.53 V), hbm_powered at ss_cold_hv (2.14 V at 20 ohm) and esd_powered's PS
and PD pulses at ss_cold_hv (4.002 and 4.007 V), which are kept as rows of
signoff/crossings.toml and listed in signoff/pending. The ramp at ff_wcs_hot reads 0.067 mA.

## Limits of what was run

No mismatch runs of the clamp. A device held at 0 V between power-downs leaves y to discharge
through junction leakage; the re-arm covers a discharge soon after a power-down as it covers a
second discharge (simulated only for the latter).

## Failures met on the way

See the notes `clamp-powered-hold.md` (this hold and its unmet row), `clamp-hbm-hold.md`,
`clamp-armed-keeper-latch.md`, `clamp-timer-rest-current.md`, `clamp-benches-unknown-subckt.md`,
`clamp-second-discharge.md` and `hbm-benches-setup.md`.
