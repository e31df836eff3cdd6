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
(a B source, its EMF ramped in over 5 ns), with 50 ohm on rfout. In the biased state iref takes
200 uA from the supply, as in the sp bench. In the unbiased state the current source is 0 A, so
iref sees only 1 Gohm to ground. Each step is a transient of 30 ns at a 2 ps step (trap), read
over the last 6 ns. The largest absolute value of each of the twelve terminal voltages is taken
over that window.

The terminals are the extraction's own finger nets: M1 on g1_f, s_f and xc_f, M2 on vg2_f, xc_f
and d_f, each behind its strap resistor (0.28 to 2.75 ohm). The cascode node is not a port of
core, but a plain deck probes `v(xdut.xcore.xc_f)` and signoff passes it through, so no command
bench is needed. The deck runs on the extracted core only: the schematic has no such nets, and
`make schematic` leaves the bench out.

Each search starts at +10 dBm. If that is at or over 1.65 V, the far end is -40 dBm, otherwise
+30 dBm, and a far end on the same side as +10 dBm voids the run through an ngspice error. Nine
halvings follow, so the crossing lies within 0.1 dB above the printed power, which is the last
step under the rating. Each state is searched twice: over all twelve pairs (`*_pmax_dbm`), and
over the six pairs across the gate oxide alone (gate to source, drain and bulk of both devices,
`*_oxide_pmax_dbm`). The deck also prints each device's largest pair at the power found and at
+10 dBm. It runs 44 transients, about 11 minutes a corner on one thread.

## Results

Run: `signoff sim signoff/matchguard.toml rf_max --samples 0 -j 3 --out build/rf_max`,
2026-12-23, extracted core (the decap from its schematic), every corner, 22 minutes wall time.
Every corner ran to the end, with no ngspice error.

Largest input power under 1.65 V on every pair, and the pair that reaches it:

| corner | biased (dBm) | pair | iref open (dBm) | pair |
|---|---|---|---|---|
| tt | -18.71 | M2 drain to vss | +2.09 | M2 drain to vss |
| ss_hot | -14.90 | M2 drain to vss | +6.29 | M2 drain to vss |
| ss_cold | -16.27 | M2 drain to vss | +6.19 | M2 drain to vss |
| ff_cold | -22.52 | M2 drain to vss | -0.45 | M2 drain to vss |
| ff_hot | -21.45 | M2 drain to vss | -0.84 | M2 drain to vss |

Largest input power under 1.65 V across the gate oxide alone:

| corner | biased (dBm) | pair | iref open (dBm) | pair |
|---|---|---|---|---|
| tt | +4.53 | M1 gate-source | +7.66 | M1 gate-source |
| ss_hot | +4.14 | M1 gate-source | +7.66 | M1 gate-source |
| ss_cold | +3.75 | M1 gate-source | +7.56 | M1 gate-source |
| ff_cold | -4.26 | M2 gate-drain | +7.66 | M1 gate-source |
| ff_hot | -5.43 | M2 gate-drain | +7.36 | M2 gate-drain |

Largest pair of each device at +10 dBm (V):

| corner | biased M1 | biased M2 | iref open M1 | iref open M2 |
|---|---|---|---|---|
| tt | 2.59 | 2.71 | 2.16 | 2.01 |
| ss_hot | 2.64 | 2.41 | 2.17 | 1.81 |
| ss_cold | 2.68 | 2.48 | 2.20 | 1.81 |
| ff_cold | 2.54 | 3.02 | 2.15 | 2.20 |
| ff_hot | 2.50 | 2.94 | 2.15 | 2.21 |

The worst corners give the datasheet's figures: -22.5 dBm biased (ff_cold) and -0.8 dBm with iref
open (ff_hot), or -5.4 and +7.4 dBm for the gate oxide alone (ff_hot).

M2's drain sits at vddc (1.12 V at tt, biased) and swings above it through LD, so its voltage to
vss reaches 1.65 V first, at about 0.5 V of swing. The ff corners start from a higher vddc and
fall lowest. Biased, this happens below the stage's own input P1dB (-13.9 dBm at tt, extracted,
doc/notes/linearity.md), so the figure over every pair is set by normal large-signal operation
of the output rather than by the input. With iref open, M1 is off and the drain swings less, so
both figures rise. At +10 dBm this bench reads M1's largest pair as 2.50 to 2.68 V biased, against
the review's +3.0 V gate-source peak, whose deck was not compared.

## Checks

- Settling: at tt, the four powers found were run for 100 ns in a copy of the deck that read
  24 to 30 ns and 94 to 100 ns. M1's gate-source, M2's drain to vss and M2's gate-drain moved by
  at most 1.9 mV (0.08%) between the two windows; biased at +4.53 dBm M1's gate-source read
  1.640 V against 1.641 V. The copy was not kept.
- Unbracketed search: a copy of the deck with a 0.1 V rating printed "the rating is not crossed"
  and signoff reported the run failed (exit 1) with the ngspice error, and printed no figure.

## Slips met

1. **The first far end was too high.** The first search went down to -20 dBm. At tt, biased, M2's
   drain to vss already read 1.58 V there, so the ff corners, with their higher vddc, would have
   left the search unbracketed (they cross at -22.5 and -21.4 dBm). The far end went to -40 dBm.
2. **The control language.** `if $pairs eq all` is false for every string, which would have run
   the oxide's search twice, and `$&vecmax(c)` in an echo is not substituted (an error). Both
   showed in short test decks before the first corner run. The deck selects with a number
   (`every`) and echoes a vector.

The kit's rppd model warns "V(i1,c) voltage is greater than specified by vmax" for RB at the high
steps, since RB carries the gate swing to vg1. It is a warning, and the runs completed.
