# Input ESD for 4 kV HBM: candidates on the kit's cards

The input network today is the double diode of `esd_pair` (D_T, 5 x diodevdd_4kv from the pad to
vdd, and D_B, 2 x diodevss_4kv from vss to the pad) with the RC-triggered rail clamp of `clamp`.
A 4 kV HBM discharge peaks at 2.67 A. Two candidates were simulated against that current on the
kit's models:

1. the double diode scaled, D_T from 4 to 7 and D_B from 2 to 5, with the present clamp;
2. a diode-triggered npn13G2 from the pad to vss (collector on the pad, emitter and substrate on
   vss, base fed from the pad by a chain of diodevdd_2kv and held to vss by an rppd), beside
   D_T 5, D_B 3 and the clamp.

Every figure below comes from one run of `make candidates` on 2026-12-23 (branch issue14-cand,
on 93d6d51): kit device models with the clamp's schematic (`circuit/clamp.sp`), no extracted
layout and no wiring resistance. Both bipolar and ESD cards are fitted at small currents, so
figures at amperes are simulations of the cards, not a rating.

## Budgets

| item | budget |
|---|---|
| pad peak in NS and ND at 2.67 A (M1's gate follows the pad to vss) | well under 4 V |
| pad capacitance added by a direct path at 5.8 GHz | 100 fF or less |
| pad conductance added by a direct path at 5.8 GHz | 0.2 mS or less |
| direct path's take-over from its trigger | 3.0 V or less at the pad, VCB in the card's fitted range |
| D_B | at least 3 x diodevss_4kv, or a direct NS path with the same drop |

The npn13G2 card is fitted for VCE 0.4 to 2.0 V at VBE 0.65 to 0.96 V, which puts VCB at about
1.35 V or less, and for a collector current up to 3 mA per Nx. PS and PD are judged against the
same 4 V as the specification's ESD rows at 1.3 A.

## Benches

The configuration is `esd4kv/candidates.toml` (kind models, the five locked corners, gear
integration with reltol 1e-4). Its decks are in `benches/candidates/` and hold kit devices and the
clamp only.

| bench | deck | swept by `--at` | what it runs |
|---|---|---|---|
| pair | pair.sp | n_t = 4 to 7, n_b = 2 to 5 | 5.8 GHz AC, then one transient with the four modes at 2.67 A and at 1.3 A, each on its own copy of the network |
| npn_ps | npn_ps.sp | npn_m = 1, 2, 5, 10, 20; chain = 0 to 3; rb_sq = 4, 20 | 5.8 GHz AC, then PS at 2.67 A |
| npn_pd | npn_pd.sp | the same | 5.8 GHz AC, then PD at 2.67 A |

The pulse is the locked shape, a current source into the pad with a 10 ns rise, 100 ns flat and
10 ns fall, at 2.67 A and 1.3 A. The floating rail sits on 1 Gohm. The transient runs to 200 ns
with a 0.2 ns step limit, and a deck prints its figures only when the transient reached its end.
Each npn13G2 is Nx = 10, with the card's self-heating on. rb is an rppd of w = 1 um and 4 or 20
squares (about 1.1 and 5.3 kohm). chain = 0 leaves the base on rb alone, to show what the npn does
without its trigger.

The admittance is measured on a powered copy of the network. An AC voltage source with 0 V DC
stands on the pad, so it both sets the pad's operating point to 0 V and drives 1 V AC, with vdd
at the corner's supply and vss at 0 V. Y is the source's current over 1 V, C = Im(Y)/omega and
G = Re(Y) at 5.8 GHz. In the npn decks a 0 V source in series with the direct path gives the
path's own Y (path C, path G). "Over today" is the difference from D_T 5, D_B 2 at the same
corner, taken as the worst over the corners.

Take-over is the first time point at which the npn's collector current exceeds both the trigger
chain's current and 1% of the pulse (26.7 mA). The take-over voltage is the pad's voltage at that
point. `npn share` is the collector's peak over 2.67 A.

## Candidate 1: the double diode scaled

Pad peaks in V at 2.67 A. "To vss" is the pad to the floating vss with vdd at 0 V, which M1's
gate to source follows. "PS rail" is the clamp's vdd to vss peak in PS.

Worst corner:

| D_T | D_B | pad C fF | C over today fF | G over today mS | PS | NS | PD | ND | PD to vss | ND to vss | PS rail | PS 1.3 A | NS 1.3 A | PD 1.3 A | ND 1.3 A |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | 2 | 321 | -40.9 | -0.009 | 6.02 | 4.97 | 3.83 | 7.18 | 3.76 | 4.97 | 2.26 | 3.79 | 2.98 | 2.4 | 4.39 |
| 4 | 3 | 391 | 26.6 | 0.008 | 6.02 | 3.68 | 3.83 | 5.88 | 3.75 | 3.68 | 2.26 | 3.79 | 2.34 | 2.4 | 3.75 |
| 4 | 4 | 461 | 96.5 | 0.027 | 6.02 | 3.03 | 3.83 | 5.23 | 3.75 | 3.03 | 2.26 | 3.79 | 2.02 | 2.4 | 3.42 |
| 4 | 5 | 531 | 166 | 0.045 | 6.02 | 2.64 | 3.83 | 4.83 | 3.75 | 2.64 | 2.26 | 3.79 | 1.83 | 2.4 | 3.22 |
| 5 | 2 | 367 | 0 | 0 | 5.46 | 4.97 | 3.27 | 7.18 | 3.2 | 4.97 | 2.26 | 3.51 | 2.98 | 2.12 | 4.39 |
| 5 | 3 | 437 | 69.9 | 0.019 | 5.46 | 3.68 | 3.27 | 5.88 | 3.19 | 3.68 | 2.26 | 3.51 | 2.34 | 2.12 | 3.75 |
| 5 | 4 | 507 | 140 | 0.037 | 5.46 | 3.03 | 3.27 | 5.23 | 3.19 | 3.03 | 2.26 | 3.51 | 2.02 | 2.12 | 3.42 |
| 5 | 5 | 577 | 210 | 0.056 | 5.46 | 2.64 | 3.27 | 4.83 | 3.19 | 2.64 | 2.26 | 3.51 | 1.83 | 2.12 | 3.22 |
| 6 | 2 | 412 | 45.4 | 0.011 | 5.08 | 4.97 | 2.9 | 7.18 | 2.83 | 4.97 | 2.26 | 3.32 | 2.98 | 1.94 | 4.39 |
| 6 | 3 | 482 | 115 | 0.030 | 5.08 | 3.68 | 2.9 | 5.88 | 2.82 | 3.68 | 2.26 | 3.32 | 2.34 | 1.94 | 3.75 |
| 6 | 4 | 552 | 185 | 0.048 | 5.08 | 3.03 | 2.9 | 5.23 | 2.81 | 3.03 | 2.26 | 3.32 | 2.02 | 1.94 | 3.42 |
| 6 | 5 | 622 | 255 | 0.067 | 5.08 | 2.64 | 2.9 | 4.83 | 2.81 | 2.64 | 2.26 | 3.32 | 1.83 | 1.94 | 3.22 |
| 7 | 2 | 458 | 90.8 | 0.023 | 4.81 | 4.97 | 2.63 | 7.18 | 2.57 | 4.97 | 2.26 | 3.19 | 2.98 | 1.8 | 4.39 |
| 7 | 3 | 528 | 161 | 0.041 | 4.81 | 3.68 | 2.63 | 5.88 | 2.55 | 3.68 | 2.26 | 3.19 | 2.34 | 1.8 | 3.75 |
| 7 | 4 | 597 | 231 | 0.060 | 4.81 | 3.03 | 2.63 | 5.23 | 2.54 | 3.03 | 2.26 | 3.19 | 2.02 | 1.8 | 3.42 |
| 7 | 5 | 667 | 301 | 0.078 | 4.81 | 2.64 | 2.63 | 4.83 | 2.54 | 2.64 | 2.26 | 3.19 | 1.83 | 1.8 | 3.22 |

tt:

| D_T | D_B | pad C fF | C over today fF | G over today mS | PS | NS | PD | ND | PD to vss | ND to vss | PS rail | PS 1.3 A | NS 1.3 A | PD 1.3 A | ND 1.3 A |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | 2 | 305 | -43.4 | -0.010 | 5.64 | 4.94 | 3.8 | 6.79 | 3.72 | 4.94 | 1.85 | 3.64 | 2.95 | 2.35 | 4.24 |
| 4 | 3 | 371 | 22.4 | 0.006 | 5.64 | 3.65 | 3.8 | 5.5 | 3.7 | 3.65 | 1.85 | 3.64 | 2.31 | 2.35 | 3.6 |
| 4 | 4 | 437 | 88.2 | 0.023 | 5.64 | 3 | 3.8 | 4.85 | 3.69 | 3 | 1.85 | 3.64 | 1.98 | 2.35 | 3.27 |
| 4 | 5 | 502 | 154 | 0.039 | 5.64 | 2.61 | 3.8 | 4.45 | 3.69 | 2.61 | 1.85 | 3.64 | 1.79 | 2.35 | 3.07 |
| 5 | 2 | 348 | 0 | 0 | 5.08 | 4.94 | 3.24 | 6.79 | 3.16 | 4.94 | 1.85 | 3.37 | 2.95 | 2.08 | 4.24 |
| 5 | 3 | 414 | 65.8 | 0.016 | 5.08 | 3.65 | 3.24 | 5.5 | 3.14 | 3.65 | 1.85 | 3.37 | 2.31 | 2.08 | 3.6 |
| 5 | 4 | 480 | 132 | 0.033 | 5.08 | 3 | 3.24 | 4.85 | 3.13 | 3 | 1.85 | 3.37 | 1.98 | 2.08 | 3.27 |
| 5 | 5 | 546 | 197 | 0.049 | 5.08 | 2.61 | 3.24 | 4.45 | 3.13 | 2.61 | 1.85 | 3.37 | 1.79 | 2.08 | 3.07 |
| 6 | 2 | 392 | 43.4 | 0.010 | 4.71 | 4.94 | 2.86 | 6.79 | 2.79 | 4.94 | 1.85 | 3.18 | 2.95 | 1.89 | 4.24 |
| 6 | 3 | 458 | 109 | 0.027 | 4.71 | 3.65 | 2.86 | 5.5 | 2.77 | 3.65 | 1.85 | 3.18 | 2.31 | 1.89 | 3.6 |
| 6 | 4 | 523 | 175 | 0.043 | 4.71 | 3 | 2.86 | 4.85 | 2.76 | 3 | 1.85 | 3.18 | 1.98 | 1.89 | 3.27 |
| 6 | 5 | 589 | 241 | 0.060 | 4.71 | 2.61 | 2.86 | 4.45 | 2.75 | 2.61 | 1.85 | 3.18 | 1.79 | 1.89 | 3.07 |
| 7 | 2 | 435 | 86.7 | 0.021 | 4.44 | 4.94 | 2.59 | 6.79 | 2.53 | 4.94 | 1.85 | 3.05 | 2.95 | 1.76 | 4.24 |
| 7 | 3 | 501 | 153 | 0.037 | 4.44 | 3.65 | 2.59 | 5.5 | 2.51 | 3.65 | 1.85 | 3.05 | 2.31 | 1.76 | 3.6 |
| 7 | 4 | 567 | 218 | 0.054 | 4.44 | 3 | 2.59 | 4.85 | 2.49 | 3 | 1.85 | 3.05 | 1.98 | 1.76 | 3.27 |
| 7 | 5 | 632 | 284 | 0.070 | 4.44 | 2.61 | 2.59 | 4.45 | 2.48 | 2.61 | 1.85 | 3.05 | 1.79 | 1.76 | 3.07 |

NS depends on D_B alone, and with vdd at 0 V the pad to vss in ND is the same D_B drop. Each
diodevss_4kv adds about 70 fF at the worst corner (66 fF at tt) and each diodevdd_4kv about 45 fF,
with less than 0.08 mS of conductance in all. The worst NS is 4.97 V with D_B 2 (the IP today),
3.68 V with D_B 3, 3.03 V with D_B 4 and 2.64 V with D_B 5.

PS is D_T in series with the clamp. The clamp alone holds 2.26 V at 2.67 A (ss_hot), so even D_T 7
leaves PS at 4.81 V, and no D_T count of the sweep brings PS under 4 V. The same clamp drop lifts
ND (pad to vdd) to 4.83 V or more, although M1 sees only the D_B drop there. PD stays at 3.83 V or
less for every D_T of the sweep.

## Candidate 2: the diode-triggered npn

Worst corner, PS at 2.67 A, for every point with a chain and the chain-less points at the ends of
the sweep. The full table, with PD and every corner, is build/candidates/table.md.

| npn x Nx 10 | chain | rb sq | path C fF | path G mS | pad V | ic/Nx mA | npn share | chain mA | VCB V | take-over V | VCB at take-over V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 4 | 21.7 | 0.256 | 5.46 | 0.068 | 0.0003 | 0 | 5.45 | none | none |
| 1 | 0 | 20 | 20.3 | 0.159 | 5.46 | 0.061 | 0.0002 | 0 | 5.45 | none | none |
| 1, 2, 5, 10 | 1, 2, 3 | 4, 20 | | | aborted at every corner | | | | | | |
| 20 | 0 | 4 | 398 | 2.71 | 5.46 | 0.116 | 0.009 | 0 | 5.45 | none | none |
| 20 | 0 | 20 | 398 | 2.58 | 4.86 | 9.75 | 0.731 | 0 | 4.86 | none at ff_cold | none at ff_cold |
| 20 | 1 | 4 | 413 | 2.72 | 2.58 | 11.5 | 0.865 | 74.3 | 1.55 | 1.88 | 1.00 |
| 20 | 1 | 20 | 414 | 2.59 | 2.57 | 11.6 | 0.867 | 73.8 | 1.54 | 1.87 | 0.99 |
| 20 | 2 | 4 | 418 | 2.70 | 3.19 | 9.86 | 0.739 | 19.6 | 2.09 | 2.70 | 1.82 |
| 20 | 2 | 20 | 418 | 2.58 | 3.18 | 9.88 | 0.740 | 19.4 | 2.09 | 2.60 | 1.73 |
| 20 | 3 | 4 | | | aborted at ss_hot, ss_cold, ff_hot | | | | | | |
| 20 | 3 | 20 | | | aborted at ss_cold | | | | | | |

Every PS run with 1 to 10 devices and a chain aborted with "Timestep too small" in the npn after
"The temperature limiting function received NaN", between 2.4 and 16 ns, in the pulse's rise or
just after it, where the npn carries tens of mA per Nx. The card's self-heating diverges there,
which a real device of that size would not survive either. PD aborted in the same way for 7 of
the 40 points, at one to five corners. In 106 other runs the same NaN, or a singular-matrix
warning, appeared in the Newton steps of the first operating point, which then converged. Those
runs reached the transient's end and are kept.

Within the admittance budget there is room for one device of Nx 10 at most. Without a chain one
device adds 18 to 22 fF and 0.13 to 0.26 mS, and a chain adds 15 to 20 fF more. By a hand estimate
most of the conductance comes through the card's substrate resistance (300 + 100 Nx ohm) in series
with the collector-substrate junction, and the rest through rb. With rb of 1.1 kohm even one device
is over 0.2 mS.
One device with a chain never completes PS. The only points with a chain that complete are 20
devices (200 Nx). With chain 1 they hold PS at 2.58 V and take over at 1.88 V with VCB at 1.0 V,
inside the fitted range. But the path adds 413 fF and 2.7 mS, four and thirteen times the
budget, and the collector runs at 11.5 mA per Nx, nearly four times the fitted current. With
chain 2 the take-over is at 2.7 V with VCB at 1.8 V, outside the fitted range. Carrying 2.67 A at
3 mA per Nx would take about 890 Nx, some 1.8 pF and 12 mS at the pad.

Without a chain, 20 devices on rb of 5.3 kohm turn on by themselves at four corners (take-over at
1.7 to 2.2 V, 68 to 73% of the pulse), from collector-base current into the larger rb. The run
does not separate the card's avalanche from the junction's charging current in the rise. Either
way it is no trigger, so it does not count, and at ff_cold it is absent and PS stays at 4.86 V.
On rb of 1.1 kohm no chain-less point takes over. In PD the npn's current has to return through
the vss to vdd substrate diodes, so it takes at most a third of the pulse and PD improves from
3.27 V to 2.83 V at best.

## Volts against admittance

![pad peak at 2.67 A against added pad capacitance](../img/esd_candidates.png)

Worst corner of every point. "Path" is the direct path's own admittance. NS and ND of the npn
points were not run.

| point | PS V | NS V | PD V | ND V | pad C fF | C over today fF | G over today mS | path C fF | path G mS |
|---|---|---|---|---|---|---|---|---|---|
| D_T 4, D_B 2 | 6.02 | 4.97 | 3.83 | 7.18 | 321 | -40.9 | -0.009 | | |
| D_T 4, D_B 3 | 6.02 | 3.68 | 3.83 | 5.88 | 391 | 26.6 | 0.008 | | |
| D_T 4, D_B 4 | 6.02 | 3.03 | 3.83 | 5.23 | 461 | 96.5 | 0.027 | | |
| D_T 4, D_B 5 | 6.02 | 2.64 | 3.83 | 4.83 | 531 | 166 | 0.045 | | |
| D_T 5, D_B 2 | 5.46 | 4.97 | 3.27 | 7.18 | 367 | 0 | 0 | | |
| D_T 5, D_B 3 | 5.46 | 3.68 | 3.27 | 5.88 | 437 | 69.9 | 0.019 | | |
| D_T 5, D_B 4 | 5.46 | 3.03 | 3.27 | 5.23 | 507 | 140 | 0.037 | | |
| D_T 5, D_B 5 | 5.46 | 2.64 | 3.27 | 4.83 | 577 | 210 | 0.056 | | |
| D_T 6, D_B 2 | 5.08 | 4.97 | 2.9 | 7.18 | 412 | 45.4 | 0.011 | | |
| D_T 6, D_B 3 | 5.08 | 3.68 | 2.9 | 5.88 | 482 | 115 | 0.030 | | |
| D_T 6, D_B 4 | 5.08 | 3.03 | 2.9 | 5.23 | 552 | 185 | 0.048 | | |
| D_T 6, D_B 5 | 5.08 | 2.64 | 2.9 | 4.83 | 622 | 255 | 0.067 | | |
| D_T 7, D_B 2 | 4.81 | 4.97 | 2.63 | 7.18 | 458 | 90.8 | 0.023 | | |
| D_T 7, D_B 3 | 4.81 | 3.68 | 2.63 | 5.88 | 528 | 161 | 0.041 | | |
| D_T 7, D_B 4 | 4.81 | 3.03 | 2.63 | 5.23 | 597 | 231 | 0.060 | | |
| D_T 7, D_B 5 | 4.81 | 2.64 | 2.63 | 4.83 | 667 | 301 | 0.078 | | |
| npn 1, chain 0, rb 4 sq | 5.46 | not run | 3.27 | not run | 458 | 91.6 | 0.274 | 21.7 | 0.256 |
| npn 1, chain 0, rb 20 sq | 5.46 | not run | 3.27 | not run | 457 | 90.2 | 0.177 | 20.3 | 0.159 |
| npn 2, chain 0, rb 4 sq | 5.46 | not run | 3.27 | not run | 478 | 111 | 0.424 | 40.9 | 0.406 |
| npn 2, chain 0, rb 20 sq | 5.46 | not run | 3.27 | not run | 477 | 110 | 0.306 | 40.1 | 0.287 |
| npn 5, chain 0, rb 4 sq | 5.46 | not run | 3.27 | not run | 537 | 170 | 0.815 | 100 | 0.796 |
| npn 5, chain 0, rb 20 sq | 5.46 | not run | 3.27 | not run | 537 | 170 | 0.689 | 99.8 | 0.67 |
| npn 10, chain 0, rb 4 sq | 5.46 | not run | 3.27 | not run | 636 | 269 | 1.45 | 199 | 1.43 |
| npn 10, chain 0, rb 20 sq | 5.46 | not run | 3.27 | not run | 636 | 269 | 1.33 | 199 | 1.31 |
| npn 20, chain 0, rb 4 sq | 5.46 | not run | 3.27 | not run | 835 | 468 | 2.73 | 398 | 2.71 |
| npn 20, chain 0, rb 20 sq | 4.86 | not run | 3.27 | not run | 835 | 468 | 2.6 | 398 | 2.58 |
| npn 20, chain 1, rb 4 sq | 2.58 | not run | 2.83 | not run | 850 | 483 | 2.74 | 413 | 2.72 |
| npn 20, chain 1, rb 20 sq | 2.57 | not run | 2.82 | not run | 850 | 483 | 2.61 | 414 | 2.59 |
| npn 20, chain 2, rb 4 sq | 3.19 | not run | 3.27 | not run | 855 | 488 | 2.72 | 418 | 2.7 |
| npn 20, chain 2, rb 20 sq | 3.18 | not run | 3.27 | not run | 855 | 488 | 2.6 | 418 | 2.58 |
| npn 1, 2, 5, 10 with chain 1 to 3; npn 20 with chain 3 (26 points) | aborted | | | | | | | | |

## Choice

The figures above point at the double diode with D_B grown and no direct path. The npn meets
neither side of its budget. Every point inside the admittance budget aborts in the card's
self-heating at 2.67 A, and the one size that carries the pulse adds four times the capacitance
and thirteen times the conductance allowed, at nearly four times the card's fitted current.

On the cards D_B 4 holds NS, and M1's gate in ND, at 3.03 V, about 1 V under 4 V, for 140 fF at
the worst corner. D_B 3 leaves 3.68 V for 70 fF. D_T stays at 5, because PD is already 3.27 V and
a larger D_T leaves PS above 4 V all the same. The network drawn is D_B 3: the noise figure was
already short of its row, so the smaller cost was taken, and the extracted core holds NS at
3.88 V with 0.12 V to spare (doc/notes/esd-4kv-network.md).

PS at 2.67 A stays unmet with any of these counts (5.46 V at the worst corner, 5.08 V at tt),
because the clamp holds 2.26 V. It would need a lower clamp drop, which the clamp's leakage does
not allow.

## Not run

- NS and ND with the npn in place, where its collector-substrate junction conducts.
- The npn with its self-heating off, and any npn other than Nx = 10.
- Other trigger chains (dpantenna, diodevdd_4kv) and rb values beyond 1.1 and 5.3 kohm.
- A larger clamp, and the clamp's own drop at 2.67 A against its size.
- Wiring resistance: at 2.67 A every 0.1 ohm of strap adds about 0.27 V. The whole IP with the
  chosen counts was run on the extracted core afterwards (doc/notes/esd-4kv-network.md).
- The pad's own operating point: the AC runs hold the pad at 0 V, as Rpd does in the IP.
- S11, NF and the match with the added capacitance.

## Commands

`make candidates` runs, from the project's root:

    signoff sim esd4kv/candidates.toml pair --samples 0 -j 3 --at n_t=4,5,6,7 --at n_b=2,3,4,5 --out build/candidates/pair
    signoff sim esd4kv/candidates.toml npn_ps npn_pd --samples 0 -j 3 --at npn_m=1,2,5,10,20 --at chain=0,1,2,3 --at rb_sq=4,20 --out build/candidates/npn
    python3 tools/candidates.py esd4kv/candidates.toml build/candidates --plot doc/img/esd_candidates.png

The run above took 3 to 4 minutes on three cores: 480 runs, 143 of them aborted. The summary keeps
the aborted points as "aborted" with their messages and exits 1 because of them.
