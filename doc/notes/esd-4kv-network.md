# The input ESD network at 2.67 A

The network drawn for 4 kV HBM is the double diode with D_B grown from two diodevss_4kv to three.
D_T stays at five diodevdd_4kv and the clamp is unchanged. No direct path from the pad to vss is
drawn, because no candidate on the kit's cards carries 2.67 A within the admittance the pad can
take (doc/notes/esd-4kv-candidates.md), and the PNPN can't be drawn as a structure the kit's LVS
extracts (doc/notes/pnpn-lvs.md). The figures at amperes are simulations of the kit's cards,
which are fitted at small currents.

## Sizing

On the cards at −40 C, two diodevss_4kv drop 4.97 V at 2.67 A, three 3.68 V and four 3.03 V, and
each adds about 70 fF to the pad. The wiring adds its own drop: on the extraction before the
change the pad reached D_B through 0.33 ohm, which put NS at 5.69 V with two cells. Three cells
were chosen over four because the noise figure is already short of its row and the fourth cell
would cost another 70 fF and its wiring. The 2.67 A rows then hold with 0.12 V to spare at
ss_cold. The narrow-bar fault below shows how little that is.

## Layout

The third cell sits below the column (y < 0), so the clamp, the driver row and the input stage
keep their places. The vss plate on TopMetal1 and TopMetal2 reaches down over the new cell's
rail. The pad now joins the TopMetal2 bar in the gap between D_B and D_T (the rfin label sits
there), so each group has the shortest bar to the pulses it carries. The bar grew from 6 to 10 um,
widened to the left over bare substrate.

| path (kpex, extracted core) | before | now |
|---|---|---|
| rfin to the D_B pins | 0.334 ohm | 0.114 ohm |
| rfin to the D_T pins | 0.087 ohm | 0.101 ohm |
| vss to the D_B rails | 0.052 ohm | 0.039 ohm |
| pad net wiring capacitance | 216 fF | 250 fF |

DRC and LVS are clean (`signoff run signoff/core.toml --only drc,lvs`). The fault
`esd_db_bar_narrow` in signoff/matchguard.toml draws the bar under the D_B at the pins' 3 um. It
passes DRC, LVS and the locked 1.3 A rows (NS 2.55 V). The extracted bar, at 0.225 ohm to the
D_B, puts NS at 4.13 V and ND at 4.12 V at 2.67 A, so esd4kv_ns fails.

## Rows at 2.67 A

Figures from `signoff run signoff/matchguard.toml` on 2026-12-23, extracted core, worst corner.

| row | limit | figure |
|---|---|---|
| esd4kv_pd | ≤ 4.0 V | 3.51 V (ss_cold) |
| esd4kv_ns, esd4kv_nd | ≤ 4.0 V | 3.88, 3.87 V (ss_cold) |
| esd4kv_powered_ns, _nd | ≤ 4.0 V | 3.25, 3.24 V (ss_hot) |
| esd4kv_ps | ≤ 4.0 V | **5.67 V** (ss_hot) |
| esd4kv_powered_ps | ≤ 4.0 V | **5.89 V** (ss_hot) |
| esd4kv_powered_pd | ≤ 4.0 V | **5.33 V** (ss_cold) |
| hbm4kv_vgs | ≤ 4.0 V | **5.26 V** (ss_hot) |
| hbm4kv_rail | ≤ 2.0 V | **2.67 V** (ff_cold) |
| hbm4kv_powered_vgs | ≤ 4.0 V | **5.43 V** (ss_hot, 20 ohm) |
| hbm4kv_powered_rail | ≤ 2.0 V | **2.18 V** (ss_hot, 20 ohm) |
| esd_tone_current | ≤ 10 uA | 1.47 uA (ss_cold) |
| esd_pad_leakage | ≤ 1 uA | 4.4 pA |

esd_tone_current takes the mean of the pad current less LG's over 58 periods after 30 ns. That
mean also carries the displacement current of the pad's 665 fF wherever the window's two ends
differ (a few mV of LG's settling gives about 1 uA), and its sign changed between the designs
(−0.88 uA at tt with two D_B, +1.20 uA with three), so the figure gives the order of the
rectified current and not its exact value. The tone swings the pad from −0.49 to +0.41 V at tt.

The locked 1.3 A rows moved with the network: NS and ND fell from 3.31 to 2.42 V, PS rose from
3.56 to 3.58 V and PD from 2.20 to 2.22 V (the pad tap moved away from the middle of D_T).

The positive modes fail for one reason. In PS the pulse crosses D_T (about 3.3 V at 2.67 A) and
the clamp (2.1 to 2.3 V) in series, and M1's gate follows the pad through Cdc. In the powered PD
the pulse returns through the vdd pin, so the pad rides on the supply plus D_T's drop, and a path
to vss would not carry it. The three attempts at a lower positive path are the candidates:

| attempt | PS at 2.67 A, worst corner | added pad admittance | outcome |
|---|---|---|---|
| D_T 6 and 7 | 5.08 and 4.81 V | +45 and +91 fF | the clamp's own drop stays |
| diode-triggered npn13G2 to vss, one to ten devices | aborted at every corner | one device about 20 fF and 0.13 to 0.26 mS, its chain 15 to 20 fF more | the card's self-heating fails at tens of mA per Nx |
| the same with 20 devices | 2.58 V | 413 fF, 2.7 mS | four and thirteen times the budget, 11.5 mA per Nx |
| PNPN of pnpMPA and npn13G2 | 10.3 to 11.8 V with p kept, not extractable | 184 to 259 fF, about 1 mS | p is the substrate in the kit's LVS |

The clamp's width is held by its leakage (8.3 of 10 uA at ff, 85 C), so it can't take the drop
down either.

## The 4 kV rail rows

The rail rows fail on the clamp. With the supply behind 20 ohm the clamp alone holds 2.18 V at
the 4 kV peak (ss_hot), and in the unpowered discharge at ff_cold the hold ends before the
discharge does, as for hbm_rail at 2 kV. Three changes were tried on a scratch copy of the
extraction and of circuit/clamp.sp, with `signoff sim signoff/matchguard.toml hbm hbm_powered
--at hbm=4k` and the leakage and supply_edge benches at their worst corners (2026-12-23). None
is drawn.

| attempt | hbm4kv_rail, worst | hbm4kv_powered_rail, worst | what it costs |
|---|---|---|---|
| drawn: MC 2400 um, RT 30 um | 2.67 V (ff_cold) | 2.18 V (ss_hot, 20 ohm) | |
| MC 2880 um, the most its leakage allows | 3.03 V (ff_cold) | 2.07 V (ff_cold, 20 ohm) | clamp_leakage 9.85 uA against 10 uA; the larger gate shortens the unpowered hold |
| RT 40 um, a hold a third longer | 2.31 V (ff_hot) | 2.18 V (ss_hot, 20 ohm) | supply_edge_vdd 0.946 V against 1.0 V, on-time 0.90 us |
| both | 2.67 V (ff_cold) | 2.02 V (ff_cold, 5 ohm) | both of the above |

A hold long enough for the 4 kV tail can't also end within 1 us on a powered rail, and a clamp
wide enough to drop under 2 V at the peak leaks more than 10 uA, so both rows stay open.

## Noise

The third D_B and its wiring put about 100 fF more on the pad, some 665 fF in all. NF at tt went
from 2.40 to 2.60 dB with the coils unchanged, and the locked S11 row with LG at 1.15 read
−8.84 dB at ff_cold. The network was then searched again with sizing/match.py on the new
extraction (`python3 sizing/match.py --start lg=1.81,ls=0.10,ld=2.13,cout=0.2189,cdc=10.762,rb=17
--free lg,ls,ld --evals 150`, and `--m1-scale` for the wider M1).

| attempt | free values | M1 | result (tt unless stated) |
|---|---|---|---|
| 1 | LG, LS, LD | as drawn, 5.9 mA | LG 1.785, LS 0.123, LD 2.079 nH: S11 with LG at 1.15 −9.50 dB, NF 2.60 dB, NF − NFmin 0.66 dB, S21 14.51 dB |
| 2 | all six | 1.25 times the width, 7.2 mA | NF 2.485 dB, NF − NFmin 0.54 dB, S21 14.72 dB (Cdc 12.2 pF) |
| 3 | all six | 1.5 times the width, 8.5 mA | NF 2.419 dB, NF − NFmin 0.45 dB, S21 14.89 dB (Cdc 11.7 pF) |

Attempt 1 is drawn (the coils are outside the core). Its figures on the sign-off run are NF
2.600 dB at tt and 3.165 dB at ss_hot, S11 −18.8 dB nominal and −9.50 dB with LG at 1.15 (the
locked rows hold), and S21 14.51 dB at tt. Attempts 2 and 3 are on the netlist only. A wider M1
lowers its optimum source resistance towards what the pad leaves the source, but each step of
width buys less (0.12 and then 0.07 dB) for 1.3 mA more. The nf_tt row (2.3 dB) stays open in
signoff/pending. Less pad capacitance is the lever, and the ESD rows leave none with the kit's
cells.

## Not run

The 2.67 A rows at the crossing corners, the mismatch of the new D_B, and a fourth D_B on the
extraction were not run. The wider M1 of attempts 2 and 3 was not drawn, so its headroom at
ss_cold, the mirror and start-up rows and the ESD rows were not run on it.
