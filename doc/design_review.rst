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

Review of the first cut and of the drawn core
=============================================

Figures are from `signoff run signoff/matchguard.toml` and `signoff run signoff/core.toml` on
2026-12-22, with the core simulated from its own extraction (kpex capacitance of the whole cell
and kpex resistance of the straps, `make extract`) and the decap and coils as schematic and
models, unless a row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 24 30 28 12

   * - id
     - failing case
     - fix
     - test or run
     - state
   * - R1
     - a 2 kV HBM discharge outlasted the clamp's 250 ns hold (rail 3.9 V at tt, 4.86 V at ss with
       passives bcs, -40 C)
     - the keeper is armed by a power-up timer that only runs while the rail is up, so it holds
       for the whole unpowered discharge and lets go within 3.2 us on a powered rail; a re-arm
       (MS, CF, RF) for a second discharge
     - bench ``hbm`` with rows hbm_rail and hbm_clamp_devices; ``hbm_repeat`` (hbm_repeat_rail);
       ``hbm_powered`` (hbm_powered_release, hot_plug_release); signoff/crossings.toml at
       ss_bcs_cold; doc/notes/clamp-design.md
     - met: rail 1.14 to 1.44 V at the five corners and six crossings (schematic); rows pass on
       the extracted core
   * - R2
     - I(M1)/(N iref) spread 52.3 to 62.3 of 60 over 20 seeds (sigma 4.7%)
     - replica of two of M1's fingers (N = 30, iref 200 uA), drawn in M1's row
     - row mirror_sigma (20 seeds, sigma/mean at most 5%)
     - met: 3.2% (extracted)
   * - R3
     - MR2 in triode at 1.32 V (ff_hot), ratio 3% over, comments claiming otherwise
     - vg2 from a pMOS one Vsg above vg1 and an rppd to vddc; Rs1 under MR1's source matches
       LS's drop under M1 (halved when LS was halved); comments rewritten
     - row mirror_ratio at 1.08 and 1.32 V at every corner (0.97 to 1.03); doc/notes/bias-replica.md
     - met (figures in the README)
   * - R4
     - S11 of -8.51 dB with LG 20% low at ss_hot
     - LG a parameter of the top (``lgscale``); the match re-solved three times, last on the
       extracted pad capacitance (LG 2.67, LS 0.115, LD 2.28 nH, Cdc 34.5 um)
     - row s11_lg_tolerance (LG at 0.85 and 1.15) on bench sp_lg; doc/notes/match-centring.md
     - **unmet**, in signoff/pending: -7.54 dB at ss_cold with LG high (extracted); -10.34 dB on
       the schematic with estimated loads
   * - R5
     - about 1 V more on M1's PS peak for each ohm of vdd strap
     - ESD path drawn at 128 mohm by hand (130 mohm from kpex's strap view), under the 150 mohm
       budget
     - core_esd_ps and the four ESD rows on the extracted core; the layout fault core_narrow_strap
       (4.24 V at tt); doc/notes/core-layout.md
     - met
   * - R6
     - the hold time came from a standalone deck
     - folded into the ``hbm`` bench
     - bench ``hbm`` (clamp_on_ns)
     - met
   * - R7
     - the named antenna junctions' figure was never printed
     - stretch rows esd_dpantenna and esd_dantenna
     - signoff's table in every run: 538 V and 1407 V against 4.0 V
     - printed, gates nothing
   * - R8
     - S21 peaked at 5.62 GHz (tt) and 5.50 GHz (ss_hot)
     - output L-section retuned on the extracted core (LD 2.05 nH)
     - sp rows; doc/notes/match-centring.md
     - met within process: on the extracted core the peak lies at 5.82 GHz at tt and 5.75 to 5.96 GHz over the corners
   * - R9
     - the function bench resampled 10 ps steps onto a 4 ps grid and read 0.09 dB low
     - the projection integrates over the simulator's own points (``integ``)
     - function rows; doc/notes/function-bench-integration.md
     - met
   * - P1
     - nothing checked the ESD path resistance
     - the strap view's kpex resistance joined into the core's capacitance extraction
       (layout/pexmerge.py, reduced exactly to the strap ends)
     - tests/test_pexmerge.py; tests/test_extracted.py (rfin, vdd and vss carry resistors); the
       fault core_narrow_strap fails core_esd_ps
     - met
   * - P2
     - the kit's pre_layout=1 gate allowance would be counted twice after extraction
     - pre_layout=0 on every MOS of the extracted netlist
     - tests/test_extracted.py; `make m1-compare` on a cell holding M1 alone: kpex 15.2 fF of
       wiring on the gate against Magic's 17.3 fF (doc/notes/core-extraction.md)
     - met
   * - P3
     - probes into the core's subcircuits would not survive extraction
     - every probed net (g1, gc, vg1, vg2, x, y, r, k, f) is a port of ``core``
     - the ESD, hbm and mirror rows on the extracted core
     - met
   * - P4
     - a 2% sigma budget on the replica cannot be met within the iref range
     - 5% sigma budget, with the NF and S21 mismatch rows at every seed
     - mirror_sigma; nf_mismatch and s21_mismatch
     - met
   * - P5
     - five or six D_T and a 400 fF pad budget don't fit
     - five D_T kept (2.12 V at -40 C within 2.15 V); the match re-solved on the extracted pad
     - the ESD rows; the s11 row; doc/notes/match-centring.md
     - D_T met; the pad net holds about 572 fF against 450 fF (budget row in signoff/pending)
