# matchguard: review table

Each finding of the plan's design review (F0 to F9) with the test or run that shows it met, or
the pending row that shows it is not. Figures are from the schematic with estimated wire loads,
`signoff run signoff/matchguard.toml` and `signoff sim ... --samples 0`, 2026-12-22. The second
review's cases are in doc/design_review.rst.

| id | finding (short) | how it is met | test or run | state |
|---|---|---|---|---|
| F0 | the named antenna junctions can't carry ESD current | D_T = 5 x diodevdd_4kv, D_B = 2 x diodevss_4kv (`circuit/esd_pair.sp`) | bench `esd_antenna_junction` (printed, no row): 13 x dpantenna 538 V, 6 x dantenna 1407 V, the pair 2.08 / 2.95 V at tt; doc/notes/esd-antenna-junctions.md; esd_* benches | met on the benches; the esd_* rows stand in pending (`lock:`, doc/notes/esd-rows-unpowered.md) |
| F1 | bond wire and decap ring near 1.5 GHz | damping branch (8.25 ohm + 44 pF) and rail filter (5.3 ohm) with a 147 pF core-rail bank (`circuit/decap.sp`); sp sweeps dec 200 plus 2 MHz steps 0.5 to 3 GHz | k and delta rows (K at least 2.29, at ff_hot, k_min_ghz printed); bench `pdn`: abs(Z(vdd)) at most 3.7 ohm at tt; tests/test_bench_grid.py checks the sweeps | met; abs(v(vdd)/v(d)) 0.136 against its 0.1 budget is in pending (`budget:decap:vdd_over_d`) |
| F2 | the supply port's 50 ohm carries the die's DC current | bench bias tee (10 uH, 10 nF) in `benches/supply.sp`; one 3-port run | supply bench prints vdd_die_v = 1.1995 V at tt, equal to the sp bench's; supply_rejection 39.3 dB at tt, 39.3 to 40.5 dB over corners | met |
| F3 | the noise bench counted the load and the corner temperature | load `noisy=0`; source `noisy=0` and NF = 10 log10(1 + inoise^2/(4 k T0 Rs)) (`matchguard.post noise_quiet`), since ngspice gives a `temp=16.85` resistor 317 K (doc/notes/noise-source-temperature.md) | tests/test_noise.py: a 3 dB and a 10 dB attenuator read their loss within 0.05 dB, and a factor-of-2 source-noise error falls outside; the `temp=16.85` case stays as a listed xfail | met (the xfail is listed in pending as `tests:noise_temp_16.85`) |
| F4 | clamp width can't meet on-voltage and leakage | MC 2400 um at L = 0.13 um, drop allowed 1.5 V, D_T of 5 | clamp_leakage row 7.0 uA at ff, 85 C, 1.32 V (limit 10); esd_ps rail_peak_v 1.47 V at ss_hot; doc/notes/clamp-design.md | met |
| F5 | one RC and one inverter can't give the on-time and stay off in a 1 us ramp | 31 ns detector, inverter, keeper released by a 250 ns timer | clamp_ramp row 8 to 37 uA (limit 1 mA); ramp bench step_clamp_peak_ma 0.15 to 0.16 mA; esd benches clamp_on_ns 119 ns (the whole pulse); hold after a 10 ns edge 168 to 259 ns (standalone run, doc/notes/clamp-design.md) | met; the hold time is from a standalone run, not a bench |
| F6 | the PS budget was set on the pad voltage, not on Vgs | Cdc 1.35 pF and RB 21 kohm: k about 0.8, RB (Cdc + Cgs) about 35 ns, printed by `make sizing`; rows take abs(Vgs) over 0 to 400 ns | esd benches: PS 2.37 to 2.85 V over corners (limit 4.0, budget 3.4 V at tt) | met on the benches; rows in pending (`lock:`) |
| F7 | the start-up bench breaks at low supply and after extraction | bench pMOS mirror on the ramping supply; M1's current from the LS coil's sense source; settle time in matchguard/settle.py from a 12 us run | startup row 1.02 to 1.06 us; tests/test_settle.py: known exponential, early-ended run and missing file | met |
| F8 | S21 with a plain DC block is too low | Cout is the series arm of an L-section with LD (drain sees about 200 ohm) | s21 row 15.6 dB at ss_hot, 16.35 dB at tt; `make sizing` prints S21 beside NF | met |
| F9 | rfmode = 1 adds 40 ohm to M1's gate | rfmode = 0 on M1, M2 and the replicas; sizing states it and counts 1 ohm of drawn gate resistance | nf row 2.01 dB at tt, 2.45 dB at ss_hot | met; drawn gate resistance to be computed after layout (pending `core`) |
