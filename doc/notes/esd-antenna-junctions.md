# ESD pair: why diodevdd_4kv / diodevss_4kv and not the named antenna junctions

Design-review finding F0. The specification names the kit's dantenna and dpantenna junctions for
the input ESD pair. The pair (`circuit/esd_pair.sp`) is built from the kit's HBM-rated
diodevdd_4kv (D_T, 5 of them) and diodevss_4kv (D_B, 2 of them) instead; no limit is eased.

## Cause

The antenna junctions' model cards are fitted for reverse bias ("model is designed for reverse
direction of the diodes") and carry a series resistance of about 2.2e5 ohm·um² (area) and
1.6e6 to 1.7e6 ohm·um (perimeter). A junction with the capacitance the match can absorb has
hundreds of ohms in series, so 1.3 A gives hundreds of volts. The same resistance hides most of
the junction's capacitance at 5.8 GHz: one 0.8 x 30 um dpantenna finger (16 to 22 fF of junction
capacitance) showed about 1.1 fF at 5.8 GHz in a standalone ngspice AC run (tt, a scratch deck,
not a bench), so the junction would add loss, and noise, at the pad rather than a clean capacitance.

## Measured (bench `esd_antenna_junction`)

Each junction set is sized to the junction capacitance (1 MHz) that the pair puts at the pad:
13 dpantenna fingers of 0.8 x 30 um against 5 x diodevdd_4kv (pad to vdd, 1.2 V reverse), and
6 dantenna fingers of 0.8 x 30 um against 2 x diodevss_4kv (vss to pad, 0 V). Each is driven
alone by the ESD benches' pulse (1.3 A, 10 ns rise, 100 ns flat, 10 ns fall): the top junctions
positive with vdd at 0 V, the bottom ones negative with vss at 0 V. Peak |v(pad)| over 0 to 300 ns.

Runs: `signoff sim` of `esd_antenna_junction` at tt (in a copy of the repository with the bench
added to the configuration), and the same deck in plain ngspice at ss_cold and ff_hot;
2026-12-22. Bare junctions on the kit's models, no wire loads (there is no circuit around them).

| junction | capacitance (fF, tt) | peak V at 1.3 A, tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 13 x dpantenna 0.8 x 30 um | 210 | 538 | 538 | 538 |
| 5 x diodevdd_4kv (D_T) | 217 | 2.08 | 2.12 | 2.03 |
| 6 x dantenna 0.8 x 30 um | 141 | 1407 | 1407 | 1407 |
| 2 x diodevss_4kv (D_B) | 132 | 2.95 | 2.98 | 2.91 |

The row on M1's gate-source voltage is 4.0 V; the antenna junctions miss it by two orders of
magnitude at equal capacitance, and no count of fingers closes that (voltage times capacitance is
fixed by the rs·C product of the cards). The kit's ESD diodes are the same two junction types with
a model fitted for ESD current, so they are what the co-designed match absorbs.

## Fix

The pair uses diodevdd_4kv / diodevss_4kv, sized by count; the bench stays in the project and
prints the named junctions' figures (no row): dpantenna_v, dantenna_v, diodevdd_v, diodevss_v,
dpantenna_ff, dantenna_ff, diodevdd_ff, diodevss_ff.

A slip met on the way: the antenna subcircuits take no multiplier (their body does not use `m`),
so a first sizing with `m = 10` on one instance measured one finger. The bench writes each finger
as its own instance.
