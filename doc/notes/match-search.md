# Input network search for noise and match together

`sizing/match.py` searches LG, LS, LD, Cout, Cdc and RB on the extracted core for the LG
tolerance row and the noise figure at once. The earlier attempts (match-centring.md) were solved
for S11 alone, and the extracted core then gave an NF of 2.54 dB at tt against an NFmin of
1.61 dB. The figures of this note are from the core before its input stage was redrawn; the
search on the present extraction, and the values drawn, are attempt 7 of match-centring.md
(`python3 sizing/match.py --start lg=1.87,ls=0.095,ld=2.19,cout=0.211,cdc=11.16,rb=16`, about
1.5 s an evaluation on six cores). On the present extraction Cdc is two cells and M1's fingers
hang on g1_f, and the tool edits those lines.

## Decks

Each candidate is written into a copy of the extraction under build/match/runs/. The copy has the
lines of Cdc (cap_cmim from g to g1), RB (rppd from g1 to vg1) and Cout (cap_cmim from d to
rfout) edited, and the pad's new DC path added as an rppd of w=0.5u l=40u from g to vss (about
21 kohm, noisy). The path is not added where the extraction already holds an rppd from g to vss.
The top comes from circuit/matchguard.sp with LG, LS and LD set, and the element lines of the
bench from benches/sp.sp and benches/noise.sp. The model, option and temperature lines of each
corner are taken from the decks that `signoff sim signoff/matchguard.toml noise --corner ...
--out build/match/signoff` writes at the start of every run, together with its .spiceinit.

For each candidate and corner two ngspice runs are made, three at a time, each in its own folder
and with `set num_threads=1`:

| run | analyses | figures |
|---|---|---|
| sp | op; a 1 MHz AC probe into g1; `sp lin 21 5.7e9 5.9e9` with LG at 1, 0.85 and 1.15 of nominal (`alterparam lgscale`, `reset`); at tt the nominal sweep carries the noise flag | S11 max in the band at each LG, S21 at 5.8 GHz, RB's resistance from a copy at 0.1 V, the capacitance at g1; at tt NFmin, Rn and the optimum source reflection |
| noise | `noise v(rfout) Vin lin 1 5.8e9 5.8e9` with the noise bench's noiseless 50 ohm source | NF = 10 log10(1 + inoise² / 4 k T0 Rs) |

NFmin is referred to 290 K as the Touchstone files are (touchstone-noise.md). The start-up time
constant is RB times the capacitance at g1 at tt, which holds Cdc, Cgs and the wiring. A run that
prints an error, exits non-zero or leaves a figure out stops the tool with exit status 1, and
only figures of the present run are printed.

With the drawn values and the pad path left out of the copy, the decks give the figures of
`signoff sim` (2026-12-22) to the printed digits:

| figure | signoff | match.py |
|---|---|---|
| S11 at tt | -17.34 dB | -17.34 dB |
| S21 at tt and ff_hot | 16.514 and 15.447 dB | 16.514 and 15.447 dB |
| NF at tt and ss_hot | 2.5422 and 2.9997 dB | 2.542 and 3.000 dB |
| S11 with LG at 1.15, ss_cold | -7.538 dB (the README's s11_lg_tolerance) | -7.538 dB |

The time constant of the drawn RB and Cdc reads 45.2 ns, as cascode.sp gives it (45 ns).

## Use

| command | what |
|---|---|
| `python3 sizing/match.py` | search from attempt 4 of match-centring.md, 400 evaluations |
| `--netlist PATH` | another extraction in place of build/extract/core.spice |
| `--start lg=2.3,ls=0.19,...` | start point; values left out come from attempt 4 |
| `--check [POINT]` | one evaluation of a point, or of attempt 4 when none is given |
| `--m1-scale K` | M1's m times K on every line with its gate on g1; its current follows through the replica mirror |
| `--evals N` | evaluations of the search |

LG, LS and LD are given in nH, Cout and Cdc in pF and RB as the rppd's length in um (w=0.5u).
A capacitance is drawn as squares of cap_cmim at 1.52 fF/um², one device up to 72.5 um (7.99 pF)
because the kit's PCell stops at 8 pF, and two or more equal devices above. The table printed
at the end gives the values as simulated, each corner's S11, S21 and NF, the noise parameters at
tt, and every target with its margin. One evaluation takes 1.8 to 2.1 s on three cores, and the
search of 400 evaluations 12 minutes.

The search is Nelder-Mead on the logarithms of the six values, restarted once from the best
point with a smaller simplex after half of the evaluations. It minimises the sum of the targets'
misses weighted in their order: 100 per dB of S11 with LG at ±15% over -9.5 dB, 30 per dB of
nominal S11 over -12 dB, 10 per dB of NF over 2.2 dB at tt and over 2.7 dB at the worst corner,
5 per dB of NF - NFmin over 0.35 dB, 3 per dB of S21 under 16.5 dB at tt and 15.5 dB at the worst
corner, and 10 per 10 ns of the time constant over 100 ns. Half the NF at tt and a fifth of the
tolerance S11 are added, so the search keeps improving both once every target holds.

## Result

The search from attempt 4 (build/extract/core.spice of 2026-12-22, pad path added) ends at the
values below. It ran twice, 2026-12-22, with the same result.

| value | setting |
|---|---|
| LG | 2.057 nH |
| LS | 0.125 nH |
| LD | 2.949 nH |
| Cout | 0.149 pF, one cap_cmim of 9.9 um square |
| Cdc | 10.16 pF, two cap_cmim of 57.82 um square |
| RB | rppd l=18.5u, 9.53 kohm at tt |

| figure | target | value | status |
|---|---|---|---|
| S11 with LG at 0.85 and 1.15, worst | <= -9.5 dB | -9.67 dB (ss_hot, LG at 0.85) | met |
| S11 with LG nominal, worst | <= -12 dB | -15.51 dB (ss_hot) | met |
| NF at tt | <= 2.2 dB | 2.327 dB | missed by 0.13 dB |
| NF, worst | <= 2.7 dB | 2.849 dB (ss_hot) | missed by 0.15 dB |
| NF - NFmin at tt | <= 0.35 dB | 0.826 dB (NFmin 1.501 dB) | missed by 0.48 dB |
| S21 at tt | >= 16.5 dB | 17.02 dB | met |
| S21, worst | >= 15.5 dB | 16.02 dB (ss_hot) | met |
| RB x C(g1) at tt | <= 100 ns | 99.7 ns (C(g1) 10.46 pF) | met |

Cdc is about 25% above attempt 4, so the floor plan question of match-centring.md grows with it
(about 6700 um² of MIM). RB is held by the time constant, and its noise costs little: at this
point an RB of 20 or 41 kohm would lower NF at tt by only 0.02 and 0.04 dB.

NF - NFmin stayed between 0.82 and 0.84 dB at every best point the search printed. At tt the
IP's optimum source is 21 + j32 ohm at rfin. Taken past the pad's shunt capacitance (about
610 fF with the bond pad estimate), the network from LG onward wants a source of about 68 ohm,
while the 50 ohm source behind the same capacitance presents about 22 ohm. LG, Cdc and LS are in
series with that source and move only its reactance, so the gap is set by the pad capacitance
and by M1, not by these values.

## M1 width

M1's m was scaled on every line with its gate on g1 (`--m1-scale`), so its current follows
through the replica mirror at the same current density, and the network was searched again from
the result above with 140 evaluations for each width. M1's Vds comes from an op on the
tool's ss_cold deck of each result.

| M1 | M1 current at tt | LG, LS, LD (nH), Cout (pF) | Cdc (pF), RB (kohm) | NFmin | NF tt, worst | NF - NFmin | S11 ±15%, nominal, worst | S21 tt, worst | M1 Vds at ss_cold |
|---|---|---|---|---|---|---|---|---|---|
| 219.6 um | 6.04 mA | 2.057, 0.125, 2.949, 0.149 | 10.16, 9.53 | 1.501 | 2.327, 2.849 | 0.826 | -9.67, -15.51 | 17.02, 16.02 | 0.29 V |
| x 1.25 | 7.34 mA | 1.842, 0.148, 2.596, 0.191 | 9.67, 9.33 | 1.531 | 2.158, 2.659 | 0.627 | -10.69, -18.82 | 16.67, 15.75 | 0.27 V |
| x 1.5 | 8.71 mA | 1.734, 0.112, 2.287, 0.272 | 8.48, 11.00 | 1.583 | 2.055, 2.555 | 0.472 | -10.67, -19.31 | 16.53, 15.51 | 0.24 V |
| x 2 | 11.19 mA | 1.403, 0.106, 2.435, 0.213 | 12.10, 7.45 | 1.645 | 1.935, 2.488 | 0.290 | -9.55, -12.76 | 16.35, 15.18 | 0.20 V |

A wider M1 has a lower optimum source resistance, nearer the 22 ohm that the pad leaves, so NF
falls although NFmin rises. At 1.25 times the width every target holds except NF - NFmin, which
is missed by 0.28 dB. At twice the width NF - NFmin holds, but S21 is missed by 0.15 dB at tt and
0.32 dB at ss_hot. The gain costs current (1.3 to 5.2 mA more, 1.6 to 6.2 mW at 1.2 V against
the 7.5 mW of the power row today) and M1's headroom: its Vds at ss_cold falls below the 0.28 V
that M2 was sized for (cascode.sp), so M2 and vg2's bias would have to follow. Each width was
searched briefly and from one start, so these figures are not final.

## Not covered

The values are on the netlist only: Cdc's and RB's own wiring is not extracted, and the coils are
the Q = 10 models. Start-up is judged by the time constant and not simulated. The ESD rows, K
and |delta|, supply rejection and the mismatch rows were not run on the new values. A larger Cdc
raises the share of an ESD step that reaches M1's gate (esd_ps read 3.51 V at 8.1 pF in attempt
4), so esd_ps must be run before the values are drawn.
