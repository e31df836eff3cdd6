# ESD pair: D_T is 20 mV over its budget at -40 C (kept, reported)

Architecture budget: D_T <= 2.1 V and D_B <= 3.0 V at 1.3 A at -40 C.

Measured (plain ngspice operating point, the esd_pair's diodes alone with 1.3 A forced, in /tmp;
2026-12-22; kit models, no wire loads):

| | tt (25 C) | ss_cold / ff_cold (-40 C) | ss_hot (85 C) |
|---|---|---|---|
| D_T = 5 x diodevdd_4kv | 2.08 V | 2.12 V | 2.03 V |
| D_B = 2 x diodevss_4kv | 2.95 V | 2.98 V | 2.91 V |
| 3 x diodevss_4kv (not used) | 2.31 V | 2.34 V | 2.27 V |

Cause: the ESD diode cards have no temperature coefficient on their series resistance, so the
drop at 1.3 A moves only with the junction voltage, which rises in the cold; five diodes leave
2.12 V. Six would give about 1.95 V but add 43 fF at the pad, on which the input match is sized.

Decision: the counts stay 5 and 2. The budget is an allocation inside the PS stack, and the rows
it serves pass with room at every corner (esd_ps vgs_peak_v 2.63 V at worst, ss_hot; esd benches,
2026-12-22, schematic with estimated wire loads). The 2.12 V is reported, not hidden.
