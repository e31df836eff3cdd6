# ESD rows: signoff asks a reason for decks with no supply, and the rows are locked

**Failure.** `signoff run` reports the four ESD rows (esd_pd, esd_ps, esd_nd, esd_ns) as errors,
not measured: "the deck of bench esd_pd never uses {vdd}, which this row or its corners set (where
the circuit has no such supply, say so in the row's reason)".

**Cause.** The ESD modes are unpowered: the named rail at 0 V, the other floating, a 1.3 A
pulse into the pad. No deck of them can use {vdd} honestly. signoff accepts such a deck when the
row gives a reason, but the rows stand in the locked limits file, which the project does not
edit, and an included file cannot add a key to a locked row.

**Meanwhile.** The four rows stood in signoff/pending with a reason starting `lock:` and their
figures, and the benches ran at every corner with `signoff sim`. Measured 2026-12-22, schematic
with estimated wire loads, `signoff sim signoff/matchguard.toml esd_X --corner C --samples 0`:

| bench | vgs_peak_v tt | least | greatest | pad_peak_v tt | rail_peak_v tt |
|---|---|---|---|---|---|
| esd_pd | 1.68 | 1.60 (ff_hot) | 1.76 (ss_cold) | 2.08 | 0.01 |
| esd_ps | 2.62 | 2.37 (ff_hot) | 2.85 (ss_cold) | 3.36 | 1.28 |
| esd_nd | 2.27 | 2.14 (ff_hot) | 2.38 (ss_cold) | 4.23 | 1.29 |
| esd_ns | 2.29 | 2.17 (ff_hot) | 2.39 (ss_cold) | 2.95 | 0.01 |

The limit is 4.0 V, and the block budgets are 3.4 V at tt and 3.7 V at the worst corner. No deck
was given a dummy use of {vdd}, because that would work round the check, not meet it.

**Fix.** The locked copies of the ESD rows now carry that reason (an unpowered ESD mode, with one
rail tied to 0 V and the other floating), and the four rows are judged in every run.
