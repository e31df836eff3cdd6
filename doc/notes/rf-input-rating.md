# RF input rating

A review run drove rfin with a +10 dBm 5.8 GHz tone and saw M1's gate-source voltage swing far past
the thin oxide's limit. A time-division radio leaves its own transmitter's leakage on the LNA
through the antenna switch, also while the LNA is powered down, so the datasheet needs the largest
input power that M1 and M2 survive, biased and unbiased.

## Rating

The SG13G2 Process Specification (Rev. 1.2, section 2.1, "NMOS") heads its table with
"V<sub>GS</sub> ≤ 1,65 V @ 125°C". That is the only voltage limit it gives for the thin-oxide
NMOS, the device of sg13_lv_nmos (sections 2.2 and 2.3 give the same for PMOS and iNMOS). The
same table lists a drain-source breakdown, BVDSSN013, with the figures 2.0 and 2.7 V (measured at
VGS = VBS = 0 V and 10 nA/um, Attachment A, A.f1), and a junction breakdown, BVNPW, of 12 V. Those
are breakdown figures, not ratings. The bench takes 1.65 V and holds every pair of terminals to
it: gate-source, gate-drain, drain-source, and each terminal to the bulk at vss. pdftotext is not
installed here, so the document was read with a short Python script (zlib, no new package), which
is not kept.

## Bench

benches/rf_max.sp feeds vdd through the bond wire and drives rfin from a DC-coupled 50 ohm source
(a B source), with 50 ohm on rfout. In the biased state iref takes 200 uA from the supply, as in
the sp bench. In the unbiased state the current source is 0 A, so iref sees only 1 Gohm to
ground. Each state is one transient of 102 ns in which the available power of the tone rises
linearly in dB from -35 to +12 dBm (0.46 dB/ns, 0.08 dB a period). The step is held to 3 ps
(trap, reltol 1e-3), 57 points a period.

The terminals are the extraction's own finger nets: M1 on g1_f, s_f and xc_f, M2 on vg2_f, xc_f
and d_f, each behind its strap resistor (0.28 to 2.75 ohm). The cascode node is not a port of
core, but a plain deck probes `v(xdut.xcore.xc_f)` and signoff passes it through, so no command
bench is needed. The deck runs on the extracted core only: the schematic has no such nets, and
`make schematic` leaves the bench out.

For each of the twelve terminal pairs the deck finds the first time point at which the pair's
absolute voltage reaches 1.65 V and prints the source power at that time. The lowest over every
pair is `*_pmax_dbm`, and the lowest over the six pairs across the gate oxide (gate to source, drain
and bulk of both devices) is `*_oxide_pmax_dbm`. The deck also prints each device's largest pair
over one period at each crossing (`*_m1_v`, `*_m2_v`) and where the ramp passes +10 dBm
(`*_m1_10dbm_v`, `*_m2_10dbm_v`). A search whose crossing falls at the start of the ramp or is
not reached by its end names a missing vector, so ngspice's error voids the run and the deck
stops before it prints a figure. A state takes about 30 s on one thread.

## Results

Run: `signoff sim signoff/matchguard.toml rf_max --samples 0 -j 3 --out build/rf_fast`,
2026-12-23, extracted core (the decap from its schematic), every corner. It took 124 s of wall
time and 296 s of CPU time for the five corners, 57 to 62 s for each corner, with no ngspice
error.

Input power at which a pair first reaches 1.65 V, and that pair:

| corner | biased (dBm) | pair | iref open (dBm) | pair |
|---|---|---|---|---|
| tt | -18.54 | M2 drain to vss | +2.20 | M2 drain to vss |
| ss_hot | -14.80 | M2 drain to vss | +6.33 | M2 drain to vss |
| ss_cold | -16.08 | M2 drain to vss | +6.25 | M2 drain to vss |
| ff_cold | -22.28 | M2 drain to vss | -0.18 | M2 drain to vss |
| ff_hot | -21.16 | M2 drain to vss | -0.66 | M2 drain to vss |

The same across the gate oxide alone:

| corner | biased (dBm) | pair | iref open (dBm) | pair |
|---|---|---|---|---|
| tt | +4.69 | M1 gate-source | +7.90 | M1 gate-bulk |
| ss_hot | +4.29 | M1 gate-source | +7.90 | M1 gate-bulk |
| ss_cold | +3.89 | M1 gate-source | +7.83 | M1 gate-source |
| ff_cold | -3.84 | M2 gate-drain | +7.91 | M1 gate-source |
| ff_hot | -5.19 | M2 gate-drain | +7.36 | M2 gate-drain |

M1's gate-source and gate-bulk voltages differ only by the drop across LS, and cross within
0.01 dB of each other with iref open.

Largest pair of each device at +10 dBm (V):

| corner | biased M1 | biased M2 | iref open M1 | iref open M2 |
|---|---|---|---|---|
| tt | 2.58 | 2.74 | 2.14 | 2.03 |
| ss_hot | 2.63 | 2.43 | 2.14 | 1.84 |
| ss_cold | 2.68 | 2.50 | 2.15 | 1.83 |
| ff_cold | 2.53 | 3.04 | 2.12 | 2.22 |
| ff_hot | 2.48 | 2.95 | 2.14 | 2.23 |

The worst corners give the datasheet's figures: -22.3 dBm biased (ff_cold) and -0.7 dBm with iref
open (ff_hot), or -5.2 and +7.4 dBm for the gate oxide alone (ff_hot).

M2's drain sits at vddc (1.12 V at tt, biased) and swings above it through LD, so its voltage to
vss reaches 1.65 V first, at about 0.5 V of swing. The ff corners start from a higher vddc and
fall lowest. Biased, this happens below the stage's own input P1dB (-13.9 dBm at tt, extracted,
doc/notes/linearity.md), so the figure over every pair is set by normal large-signal operation
of the output rather than by the input. With iref open, M1 is off and the drain swings less, so
both figures rise. At +10 dBm this bench reads M1's largest pair as 2.48 to 2.68 V biased, against
the review's +3.0 V gate-source peak, whose deck was not compared.

## Checks

- Against the bisection: the first version of the deck searched each figure with eleven
  transients of 30 ns at fixed power (2 ps, trap, reltol 1e-4, read over the last 6 ns), 44
  transients and about 11 minutes a corner (run `signoff sim signoff/matchguard.toml rf_max
  --samples 0 -j 3 --out build/rf_max`, 2026-12-23, extracted core, 22 minutes of wall time). It
  printed the last power under the rating, so its crossing lies up to 0.1 dB above its figure.
  The ramp reads the same pair at every corner and state, and 0.00 to 0.42 dB above the bisection:

  | corner | biased | | oxide, biased | | iref open | | oxide, iref open | |
  |---|---|---|---|---|---|---|---|---|
  | | bisection | ramp | bisection | ramp | bisection | ramp | bisection | ramp |
  | tt | -18.71 | -18.54 | +4.53 | +4.69 | +2.09 | +2.20 | +7.66 | +7.90 |
  | ss_hot | -14.90 | -14.80 | +4.14 | +4.29 | +6.29 | +6.33 | +7.66 | +7.90 |
  | ss_cold | -16.27 | -16.08 | +3.75 | +3.89 | +6.19 | +6.25 | +7.56 | +7.83 |
  | ff_cold | -22.52 | -22.28 | -4.26 | -3.84 | -0.45 | -0.18 | +7.66 | +7.91 |
  | ff_hot | -21.45 | -21.16 | -5.43 | -5.19 | -0.84 | -0.66 | +7.36 | +7.36 |

  The ramp lags the settled state, so its figures sit a little high. The largest gap is M2's
  gate-drain at ff_cold, whose voltage grows by only about 10 mV/dB there: at -4.26 dBm, fixed, it
  read 1.640 V at 20 ns and 1.644 V at 145 ns, still creeping as g1 settles through RB.
- Ramp rate: copies of the deck with the ramp over 204 ns (half the rate, about 110 s a corner)
  moved every figure down by 0.13 dB or less:

  | corner | biased | oxide, biased | iref open | oxide, iref open |
  |---|---|---|---|---|
  | tt, 102 ns | -18.54 | +4.69 | +2.20 | +7.90 |
  | tt, 204 ns | -18.59 | +4.67 | +2.15 | +7.82 |
  | ff_hot, 102 ns | -21.16 | -5.19 | -0.66 | +7.36 |
  | ff_hot, 204 ns | -21.29 | -5.28 | -0.75 | +7.31 |

- Time step: at ff_cold, with the earlier ramp from -40 to +15 dBm over 120 ns, the biased oxide
  figure read -3.48 dBm at 5 ps, -3.87 at 3 ps and -3.95 at 2 ps (all at reltol 1e-3), and -3.87
  at 5 ps with reltol 1e-4, whose step control took steps of about 3 ps. Every other figure at
  ff_cold and tt moved by at most 0.16 dB between 5 and 2 ps. A 5 ps step (47 s a corner on that
  longer ramp) reads a peak up to 0.4% low, which this flat pair turns into 0.4 dB, so the deck uses 3 ps.
- Unbracketed search: copies of the deck with a rating of 5 V (never reached) and 0.1 V (reached at
  the first point), run with ngspice alone on a 10 ns ramp, printed "the rating is not crossed
  inside the sweep", the ngspice error and no figure.

None of the copies above were kept.

## Slips met

1. **The first far end was too high.** The bisection's first search went down to -20 dBm. At tt,
   biased, M2's drain to vss already read 1.58 V there, so the ff corners, with their higher vddc,
   would have left the search unbracketed (they cross at -22.5 and -21.4 dBm). The far end went to
   -40 dBm, and the ramp starts at -35 dBm.
2. **The control language.** `if $pairs eq all` is false for every string, and `$&vecmax(c)` in an
   echo is not substituted (an error). Both showed in short test decks before the first corner
   run. The deck selects with numbers and echoes vectors.
3. **The bisection did not fit CI.** At 11 minutes a corner, the five corners of `signoff run`
   would have taken most of CI's 30 minutes. A ramp reads every pair in one transient a state.
4. **A 5 ps step read M2's gate-drain 0.4 dB high at ff_cold** (see Checks). The step went to
   3 ps.

The kit's rppd model warns "V(i1,c) voltage is greater than specified by vmax" for RB at the high
steps, since RB carries the gate swing to vg1. It is a warning, and the runs completed.

## Rerun on the core with the bias foot and the redesigned clamp

`signoff sim signoff/matchguard.toml rf_max sp_off --samples 0 -j 6` on the extraction of
2026-12-23 (bias foot, redesigned clamp). Biased, the figures are within 0.01 dB of the table
above (-22.28 dBm at ff_cold). With iref open the foot holds vg2 at the rail, where it sat at
0.45 to 0.56 V before, so M2's gate-drain pair reaches 1.65 V sooner.

| corner | iref open, all pairs (dBm) | iref open, oxide only (dBm) |
|---|---|---|
| tt | +0.69 | +4.73 |
| ss_hot | +2.60 | +5.68 |
| ss_cold | +2.91 | +5.92 |
| ff_cold | -2.09 | +3.94 |
| ff_hot | -1.45 | +3.22 |

The datasheet's absolute maximum ratings give these: -22.3 dBm biased and -2.1 dBm with iref
open (ff_cold), and for the oxide alone -5.1 and +3.2 dBm (ff_hot).
