Design review: second round (cases from reading the plan)
==========================================================

Cases found by reading the plan and the specification, entered here where they held for the plan.
Each names what was run and where it stands. Figures: schematic with estimated wire loads,
2026-12-22.

1. The assembled core is never checked as one drawn cell
--------------------------------------------------------

The plan gives each drawn leaf its own analog configuration and joins them in a hand-written
top. A swapped vg1/vg2 between bias and cascode, or a resistive vdd strap between D_T and the
clamp (0.6 ohm drops 0.8 V at 1.3 A, pushing the PS pad voltage to about 4.4 V), would pass every
leaf and every deck.

State: **not built yet.** There is no layout yet (step 2). The rule is written into the pending
row ``core`` in signoff/pending: the core is drawn as one cell joining the four drawn leaves, with
the coil and decap nodes as ports; it gets DRC, LVS and extraction with rail resistance, and the
specification's rows run on that extracted core with the coils attached. The ESD benches then
see the drawn vdd strap.

2. The S-parameter grid can step over the edges of the S11 band
---------------------------------------------------------------

A 100-points-a-decade grid puts only two points between 5.7 and 5.9 GHz and none at the edges or
at 5.8 GHz, so a match tuned high could read -9.1 dB while S11 at 5.7 GHz is -8.2 dB.

State: **fixed.** The sp bench adds a linear sweep from 5.7 to 5.9 GHz in 10 MHz steps (21
points); S21 and the largest S11 come from it, and ``matchguard.post sp`` fails when 5.7, 5.8 or
5.9 GHz is not a grid point (tests/test_post.py). The case is kept in the project's configuration
as the fault ``sp_band_grid``: a patch that writes the sweep with 20 points (5.8 GHz off the grid)
must fail tests/test_bench_grid.py, which reads the bench's sweeps. At tt S11 is at most
-20.1 dB over the band (-17.6 dB at ss_hot).
