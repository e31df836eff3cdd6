# ESD pair: D_T is 20 mV over its budget at -40 C (kept)

The block budget is D_T <= 2.1 V and D_B <= 3.0 V at 1.3 A at -40 C. The pair's diodes alone, under
the 1.3 A pulse of the ESD benches, on the kit's models with no wire loads:

    signoff sim signoff/matchguard.toml esd_antenna_junction --corner tt,ss_cold,ff_cold,ss_hot,ff_hot --samples 0

| | tt (25 C) | ss_cold / ff_cold (-40 C) | ss_hot / ff_hot (85 C) |
|---|---|---|---|
| D_T = 5 x diodevdd_4kv (diodevdd_v) | 2.08 V | 2.12 V | 2.03 V |
| D_B = 2 x diodevss_4kv (diodevss_v) | 2.95 V | 2.98 V | 2.91 V |
| 3 x diodevss_4kv (not used) | 2.31 V | 2.34 V | 2.27 V |

The last row comes from a plain ngspice operating point with 1.3 A forced (a scratch deck, not
kept, 2026-12-22). Four diodevdd_4kv give 2.35 V at 25 C.

Cause: the ESD diode cards have no temperature coefficient on their series resistance, so the
drop at 1.3 A moves only with the junction voltage, which rises in the cold; five diodes leave
2.12 V. Six would give about 1.95 V but add 43 fF at the pad, on which the input match is sized.
A third D_B would likewise add 66 fF. At 1.2 V reverse a diodevdd_4kv holds 43 fF and a
diodevss_4kv 66 fF at 0 V, about 350 fF for the pair.

Decision: the counts stay 5 and 2. The budget is an allocation inside the PS stack, and the rows
it serves pass with room at every corner (esd_ps vgs_peak_v 2.63 V at worst, ss_hot; esd benches,
2026-12-22, schematic with estimated wire loads). The 2.12 V stands here as the one departure.
