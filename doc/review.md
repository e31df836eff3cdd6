# matchguard: review table

Each finding of the plan's design review (F0 to F9) with the test or run that shows it met, or
the pending row that shows it is not. Figures marked extracted are from `signoff run
signoff/matchguard.toml` on the drawn core's extraction; the others are from the first cut's
schematic with estimated wire loads, 2026-12-22. The second
review's cases are in doc/design_review.rst.

| id | finding (short) | how it is met | test or run | state |
|---|---|---|---|---|
| F0 | the named antenna junctions can't carry ESD current | D_T = 5 x diodevdd_4kv, D_B = 2 x diodevss_4kv (`circuit/esd_pair.sp`) | bench `esd_antenna_junction` with the stretch rows esd_dpantenna and esd_dantenna: 13 x dpantenna 538 V, 6 x dantenna 1407 V, the pair 2.08 / 2.95 V at tt; doc/notes/esd-antenna-junctions.md; esd_* rows | met: the four ESD rows at 1.82 to 3.08 V (extracted core) |
| F1 | bond wire and decap ring near 1.5 GHz | damping branch (8.25 ohm + 44 pF) and rail filter (5.3 ohm) with a 147 pF core-rail bank (`circuit/decap.sp`); sp sweeps dec 200 plus 2 MHz steps 0.5 to 3 GHz | k and delta rows (K at least 1.28, at ff_cold near 0.3 GHz, extracted core; k_min_ghz printed); bench `pdn`: abs(Z(vdd)) at most 3.7 ohm at tt; tests/test_bench_grid.py checks the sweeps | met; abs(v(vdd)/v(d)) 0.175 against its 0.1 budget and K at tt 1.489 against its 1.5 budget are in pending (`budget:decap:vdd_over_d`, `budget:stability:k_tt`) |
| F2 | the supply port's 50 ohm carries the die's DC current | bench bias tee (10 uH, 10 nF) in `benches/supply.sp`; one 3-port run | supply bench prints vdd_die_v = 1.1995 V at tt, equal to the sp bench's; supply_rejection 36.0 dB at tt, 35.96 dB or more over corners (extracted core) | met |
| F3 | the noise bench counted the load and the corner temperature | load `noisy=0`; source `noisy=0` and NF = 10 log10(1 + inoise^2/(4 k T0 Rs)) (`matchguard.post noise_quiet`), since ngspice gives a `temp=16.85` resistor 317 K (doc/notes/noise-source-temperature.md) | tests/test_noise.py: a 3 dB and a 10 dB attenuator read their loss within 0.05 dB, and a factor-of-2 source-noise error falls outside; the `temp=16.85` case stays as a listed xfail | met (the xfail is listed in pending as `tests:noise_temp_16.85`) |
| F4 | clamp width can't meet on-voltage and leakage | MC 2400 um at L = 0.13 um, drop allowed 1.5 V, D_T of 5 | clamp_leakage row 7.07 uA at ff, 85 C, 1.32 V (limit 10, extracted core); doc/notes/clamp-design.md | met |
| F5 | one RC and one inverter can't give the on-time and stay off in a 1 us ramp | about 45 ns detector, inverter, and a keeper armed by a power-up timer that runs only while the rail is up (design review R1) | clamp_ramp row 0.021 to 0.034 mA (limit 1 mA); the ramp bench's step_gc_peak_v stays under 10 mV; the hbm bench holds the clamp for the whole 2 kV discharge (doc/notes/clamp-design.md) | met |
| F6 | the PS budget was set on the pad voltage, not on Vgs | Cdc about 1.8 pF and RB 21 kohm: k about 0.86, RB (Cdc + Cgs) about 45 ns; rows take abs(Vgs) over 0 to 400 ns | esd_ps row 2.90 V at tt, 3.08 V at ss_hot (limit 4.0, extracted core) | met |
| F7 | the start-up bench breaks at low supply and after extraction | bench pMOS mirror on the ramping supply; M1's current from the LS coil's sense source; settle time in matchguard/settle.py from a 12 us run | startup row 1.02 to 1.06 us; tests/test_settle.py: known exponential, early-ended run and missing file | met |
| F8 | S21 with a plain DC block is too low | Cout is the series arm of an L-section with LD (drain sees about 200 ohm) | s21 row 16.51 dB at tt, 15.45 dB at ff_hot (extracted core) | met |
| F9 | rfmode = 1 adds 40 ohm to M1's gate | rfmode = 0 on M1, M2 and the replicas; the extracted netlist keeps the fingers' own gate resistance | nf row 2.54 dB at tt, 3.00 dB at ss_hot (extracted core) | met |
