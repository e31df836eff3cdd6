Design review
=============

matchguard was reviewed eight times: the plan (F0 to F9), a second reading of the plan (C1 and
C2), the first cut on the schematic (R1 to R9), the plan for the drawn core (P1 to P5), the
drawn and extracted core (L1 to L7, with three lesser points), the plan for the direct SCR
path (S1 to S5), the datasheet's conditions (D1) and the kit's rules beyond the sign-off's
DRC (K1). The table below holds every
finding, with the model's row and its planted fault added. Each finding
names the case that fails, its severity, the fix or the reason there is none, the test or run
that covers it, and where it stands. No locked limit was eased.

Severity is high where the failing case fails a locked row or overstresses a device, medium
where a row reads a false figure or a case beyond the five corners or a block budget fails, and
low where only the record or the reading of a figure is at fault.

Figures are from ``signoff run signoff/matchguard.toml`` and ``signoff run signoff/core.toml`` on
2026-12-22, with the core simulated from its own extraction (``make extract``) and the decap and
coils as schematic and models, unless a row says otherwise. Rows F0 to P5 and the model's keep
the figures of the run in which they were closed, on the core before its input stage was
redrawn; rows L1 to L7 and the lesser points carry the figures of the run after the redraw.
Rows S1 to S5 carry the figures of ``signoff run signoff/matchguard.toml`` on 2026-12-23, after
D_B grew to three cells, and of the candidates' runs outside CI (``make candidates`` and
``signoff sim esd4kv/pnpn.toml pnpn_cut``, kit cards on the schematic). The crossing corners are those of
``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 23 24 16

   * - id
     - failing case
     - severity
     - fix, or why none
     - test or run
     - state
   * - F0
     - The named antenna junctions can't carry ESD current: sized to the pair's capacitance, 13
       dpantenna fingers reach 538 V and 6 dantenna fingers 1407 V at 1.3 A (tt).
     - high
     - D_T is 5 x diodevdd_4kv and D_B 2 x diodevss_4kv, the kit's HBM-rated diodes (2.08 and
       2.95 V at 1.3 A, tt).
     - Stretch rows esd_dpantenna and esd_dantenna on bench ``esd_antenna_junction``; the four
       ESD rows; doc/notes/esd-antenna-junctions.md.
     - Met: the ESD rows read 1.82 to 3.08 V. The stretch rows print the departure in every run.
   * - F1
     - The bond wire and decap ring near 1.5 GHz, undamped, and D_T ties that rail to the pad:
       abs(Z(vdd)) of hundreds of ohm and K under 1 at tt and ff_cold. A coarse sweep can step
       over a dip 20 to 130 MHz wide.
     - high
     - A damping branch (8.25 ohm with 44 pF) and a 5.3 ohm rail filter with a 147 pF core-rail
       bank; the sp bench sweeps 200 points a decade and 2 MHz steps from 0.5 to 3 GHz.
     - Rows k and delta (the sp bench prints k_min_ghz); bench ``pdn``;
       tests/test_bench_grid.py; doc/notes/decap-design.md.
     - Met: K at least 1.28 (ff_cold, near 0.3 GHz), abs(Z(vdd)) at most 3.7 ohm at tt.
       abs(v(vdd)/v(d)) and K at tt stay over their budgets, open in signoff/pending.
   * - F2
     - The supply port's 50 ohm carries the die's DC current: 0.3 to 0.4 V are lost at ss, M1
       and M2 sit near triode and the rejection is taken at a false bias.
     - medium
     - A bench bias tee (10 uH feed, 10 nF) in benches/supply.sp; one 3-port run.
     - Row supply_rejection; the supply bench prints vdd_die_v, which must equal the sp bench's
       (1.1994 V at tt).
     - Met: 36.0 dB at tt, 35.96 dB at worst.
   * - F3
     - The noise bench counts the load's noise and the source at the corner temperature: a true
       4.0 dB reads 4.36 dB at ss_hot.
     - medium
     - Load and source are noisy=0, and NF = 10 log10(1 + inoise^2 / (4 k T0 Rs)) is taken by
       ``matchguard.post noise_quiet``, because ngspice 45 gives a temp=16.85 resistor 317 K.
     - tests/test_noise.py: 3 and 10 dB attenuators read their loss within 0.05 dB, and a
       factor-of-2 error in the source noise falls outside; doc/notes/noise-source-temperature.md.
     - Met. The temp=16.85 case stays as a strict xfail, listed in signoff/pending.
   * - F4
     - The clamp's width can't meet both its on-voltage and its leakage: 359 uA/um at ss_hot
       needs 3600 um for 1.3 A, while 3.7 nA/um at ff, 85 C, 1.32 V allows 2700 um for 10 uA.
     - high
     - MC is 2400 um at L = 0.13 um, set by leakage; the clamp may drop 1.5 V, and the PS stack
       is regained on D_T and the gate divider.
     - Row clamp_leakage at every process; the ESD rows; doc/notes/clamp-design.md.
     - Met: 7.07 uA at ff, 85 C, 1.32 V.
   * - F5
     - One RC and one inverter can't give the ESD on-time and stay off in a 1 us ramp: with a
       120 ns on-time a 2400 um clamp carries tens of mA in the ramp, against 1 mA.
     - high
     - A 45 ns detector and a keeper armed by a power-up timer that runs only while the rail is
       up (see R1).
     - Row clamp_ramp; the ramp bench's step_gc_peak_v; the hbm benches.
     - Met: 0.021 to 0.034 mA; step_gc_peak_v under 10 mV.
   * - F6
     - The PS budget was set on the pad voltage, not on M1's Vgs: RB of 2 to 20 kohm moves the
       row by 2x, and the falling edge kicks the gate negative.
     - high
     - Cdc about 1.8 pF and RB 21 kohm: k about 0.86, RB (Cdc + Cgs) about 45 ns. The rows take
       abs(Vgs) over 0 to 400 ns.
     - The ESD rows; ``make sizing`` prints k and RB (Cdc + Cgg).
     - Met: esd_ps 2.90 V at tt, 3.08 V at ss_hot.
   * - F7
     - The start-up bench breaks at low supply and after extraction: an ideal iref drives its
       node to about 25 V while VDD is 0.3 V, device probes are renamed, and a final value from a
       short run is wrong.
     - medium
     - The bench's iref comes from an sg13_lv_pmos mirror on the ramping supply, M1's current
       from LS's sense source, and the final value is the mean of the last 1 us of a 12 us run
       (matchguard/settle.py).
     - Row startup; tests/test_settle.py: a known exponential, an early-ended run and a missing
       file.
     - Met: 1.10 us at tt, 1.12 us at ss_hot.
   * - F8
     - With Cout as a plain DC block S21 is about 1.07 fT,eff/f0: 11.5 dB at tt with LG = 2 nH,
       under 11 dB at ss_hot.
     - high
     - Cout is the series arm of an L-section with LD, so the drain sees about 200 ohm;
       ``make sizing`` prints S21 beside NF.
     - Rows s21 and function.
     - Met: 16.51 dB at tt, 15.45 dB at ff_hot.
   * - F9
     - rfmode = 1 adds a fixed 40 ohm to M1's gate that fingers don't divide, so NF is 3.6 dB or
       more before channel noise.
     - high
     - rfmode = 0 on M1, M2 and the replica; the extraction keeps the fingers' own gate
       resistance.
     - Row nf.
     - Met: 2.54 dB at tt, 3.00 dB at ss_hot.
   * - C1
     - The assembled core is never checked as one drawn cell: vg1 and vg2 swapped between bias
       and cascode, or a 0.6 ohm vdd strap between D_T and the clamp (PS pad about 4.4 V),
       pass every leaf and every deck.
     - high
     - The core is drawn as one cell (layout/core.py) with DRC, LVS and an extraction that
       carries the straps' resistance, and the rows run on that extraction with the coils
       attached.
     - signoff/core.toml: DRC, LVS, row core_esd_ps, and the faults core_vg_swap (must fail
       LVS) and core_narrow_strap (must fail core_esd_ps).
     - Met: SIGNOFF PASS; the narrow strap reads 4.24 V at tt.
   * - C2
     - A 100-points-a-decade grid has two points from 5.7 to 5.9 GHz and none at the edges or at
       5.8 GHz, so a match tuned high can read -9.1 dB while S11 at 5.7 GHz is -8.2 dB.
     - medium
     - A linear band sweep, 5.7 to 5.9 GHz in 10 MHz steps; ``matchguard.post sp`` refuses a
       band without 5.7, 5.8 or 5.9 GHz.
     - tests/test_bench_grid.py and tests/test_post.py; the fault sp_band_grid
       (tests/faults/sp_band_grid.patch, 20 points) must fail tests/test_bench_grid.py.
     - Met: S11 -17.34 dB at tt, -16.37 dB at ss_cold.
   * - R1
     - A 2 kV HBM discharge outlasted the clamp's 250 ns hold: the unpowered rail reached 3.9 V
       at tt and 4.86 V at ss with passives bcs, -40 C (MN's Vgs 4.79 V).
     - high
     - The keeper is armed by a power-up timer that runs only while the rail is up, so it holds
       for the whole unpowered discharge and lets go within 3.2 us on a powered rail; MS, CF and
       RF re-arm it for a second discharge.
     - Bench ``hbm`` (rows hbm_rail, hbm_clamp_devices), ``hbm_repeat`` (hbm_repeat_rail),
       ``hbm_powered`` (hbm_powered_release, hot_plug_release); signoff/crossings.toml at
       ss_bcs_cold; doc/notes/clamp-design.md.
     - Met on that clamp: rail 1.31 V at tt, 1.49 V at ss_hot; 1.14 to 1.44 V on the schematic
       at the five corners and six crossings. Reopened by the hold of L4, which ends within 1 us:
       hbm_rail 2.18 V at ff_cold and hbm_repeat_rail 2.78 V on the extraction, open in
       signoff/pending (hot_plug_release now on the supply_edge bench).
   * - R2
     - I(M1)/iref spread from 52.3 to 62.3 (N = 60) over 20 seeds, sigma 4.7%.
     - medium
     - A replica of two of M1's fingers (N = 30, iref 200 uA), drawn in M1's row.
     - Row mirror_sigma (20 seeds, sigma/mean at most 5%).
     - Met: 3.2%.
   * - R3
     - At 1.32 V the replica cascode MR2 is in triode (ff_hot, Vds 0.080 V against Vdsat
       0.318 V), and the ratio is 3% over.
     - medium
     - vg2 from a pMOS one Vsg above vg1 with an rppd to vddc; Rs1 under MR1 matches LS's drop
       under M1.
     - Row mirror_ratio at 1.08 and 1.32 V at every corner; doc/notes/bias-replica.md.
     - Met: 1.001 to 1.026.
   * - R4
     - S11 is -8.51 dB at ss_hot with LG 20% low.
     - medium
     - LG is a parameter of the top (lgscale), and the match was re-solved three times, last on
       the extracted pad capacitance.
     - Row s11_lg_tolerance (LG at 0.85 and 1.15) on bench ``sp_lg``;
       doc/notes/match-centring.md.
     - **Unmet**, in signoff/pending: -7.54 dB at ss_cold with LG high. A fourth attempt on a
       scratch netlist met it (-9.29 dB) with Cdc at about 8 pF and RB at about 12 kohm, which
       the drawn floor plan does not hold.
   * - R5
     - Each ohm of vdd strap adds about 1.04 V to M1's PS peak, so the PS stack leaves about
       1.1 ohm for the strap (ss_cold).
     - medium
     - The ESD path is drawn at 128 mohm (130 mohm from kpex's strap view), within its
       150 mohm budget.
     - Row core_esd_ps and the four ESD rows on the extracted core; the fault core_narrow_strap;
       doc/notes/core-layout.md.
     - Met.
   * - R6
     - The clamp's hold time came from a deck outside the project.
     - low
     - Folded into the hbm bench.
     - Bench ``hbm`` (clamp_on_ns).
     - Met.
   * - R7
     - The named antenna junctions' figure was never printed, because no row used its bench.
     - low
     - Stretch rows esd_dpantenna and esd_dantenna.
     - signoff's table in every run.
     - Printed, gates nothing.
   * - R8
     - S21 peaked below the band, at 5.62 GHz (tt) and 5.50 GHz (ss_hot).
     - low
     - The output L-section was retuned on the extracted core (LD 2.05 nH).
     - Rows s21; doc/notes/match-centring.md.
     - Met: the peak lies at 5.82 GHz at tt and 5.75 to 5.96 GHz over the corners.
   * - R9
     - The function bench resampled 10 ps steps onto a 4 ps grid and read the gain 0.09 dB low.
     - low
     - The projection integrates over the simulator's own points.
     - Rows function and function_tt; doc/notes/function-bench-integration.md.
     - Met.
   * - P1
     - Nothing checks the ESD path's resistance: a Metal1 vdd strap of about 1.3 ohm passes DRC
       and LVS and lifts M1's PS peak to about 4.15 V, unseen.
     - high
     - The strap view's kpex resistance is joined into the core's capacitance extraction
       (layout/pexmerge.py, reduced exactly to the strap ends).
     - tests/test_pexmerge.py; tests/test_extracted.py (rfin, vdd and vss carry resistors); the
       fault core_narrow_strap must fail core_esd_ps.
     - Met.
   * - P2
     - The kit's pre_layout=1 gate allowance would survive extraction and count the gate's
       wiring twice; about 60 fF moves S11 at 5.8 GHz to about -7 or -3 dB.
     - high
     - pre_layout=0 on every MOS of the extracted netlist.
     - tests/test_extracted.py; ``make m1-compare``: kpex 15.2 fF of wiring on M1's gate
       against Magic's 17.3 fF (doc/notes/core-extraction.md).
     - Met.
   * - P3
     - The ESD benches' probes into the core's subcircuits would name no node once the core is
       extracted, so the rows could not run.
     - medium
     - Every probed net (g1, gc, vg1, vg2, x, y, r, k, f) is a port of core.
     - The ESD, hbm and mirror rows on the extracted core.
     - Met.
   * - P4
     - A 2% sigma budget on the replica can't be met within the iref range (4.0% estimated,
       3.7% over 20 seeds).
     - medium
     - A 5% sigma budget, with the locked NF and S21 mismatch rows held at every seed.
     - Rows mirror_sigma, nf_mismatch and s21_mismatch.
     - Met.
   * - P5
     - Six D_T don't fit the 400 fF pad budget, and five give 2.12 V at -40 C.
     - medium
     - Five D_T kept (2.15 V allowed); the pad budgeted on the extracted net (450 fF), with LG,
       LS and Cdc re-solved on it.
     - The ESD rows and the s11 row; doc/notes/esd-pair-dt-cold.md and
       doc/notes/match-centring.md.
     - D_T met. The pad net holds about 572 fF against 450 fF, a budget open in signoff/pending.
   * - model
     - A model of gm, Cgs, coil loss and pad capacitance alone would miss the transistors' NF;
       within the row it needs M1's channel and gate noise, RB and the cascode.
     - low
     - matchguard/model.py: every passive noisy at the corner's temperature, and the transistors
       as admittances with correlated gate and drain noise from block simulations of the drawn
       core (matchguard/characterise.py).
     - Row model_nf (model against transistor NF, at most 0.4 dB) with the stretch rows iip3
       and s11_model, on bench ``model``.
     - Met at every corner: 0.015 to 0.024 dB (``signoff sim signoff/matchguard.toml model``,
       extracted core). The stretch rows print IIP3 -4.35 to -1.92 dBm and S11 -15.5 to -21.8 dB.
   * - model fault
     - Cg2's bottom plate entered on x, M2's source, instead of vss: at 5.8 GHz M2's gate is tied
       to its source, while the model holds the gate at AC ground. Cg2 at a tenth or a
       hundredth of its area moves the transistors' NF by 0.07 dB at most, which neither the
       model row nor any other row catches (doc/notes/model-fault.md).
     - medium
     - None in the design: a planted fault that the model row must catch.
     - Fault cascode_cg2_source (tests/faults/cascode_cg2_source.patch, with its build step
       tests/faults/cascode_cg2_source.py for the extracted netlist) must fail model_nf.
     - Caught: model_nf reads 2.37 to 3.62 dB over the five corners (``signoff run
       signoff/matchguard.toml --only faults``).
   * - L1
     - M1's gate path was neither drawn low nor extracted: 60 gates on a Metal1 bar fed from one
       end through one via stack, about 15 ohm by hand. With 15.5 ohm between g1 and the gates NF
       is 4.05 dB at tt and 4.63 dB at ss_hot.
     - high
     - M1 redrawn as 120 fingers of 1.83 um, each gate contacted at both ends, a via stack beside
       every second finger up to a Metal5 plate, TopMetal1 over it into Cdc's top plate
       (layout/input_stage.py, ``rf_mos`` in layout/draw.py). A resistance view of the input pair
       is extracted with kpex and merged (layout/pexmerge.py).
     - tests/test_extracted.py fails if g, g1, s, the cascode node, d, vg2 or Cdc's g end holds
       no resistor; the nf and s21 rows on that extraction; doc/notes/input-stage-layout.md.
     - Met: r_g 0.73 ohm (power-equivalent, extracted; 0.63 ohm to the gates tied together), NF
       2.40 dB at tt and 2.93 dB at ss_hot. The wiring that the gate needs holds 104 fF on g1,
       which keeps NF over the 2.2 dB aimed at, open in signoff/pending.
   * - L2
     - The drawn pad moved the noise optimum away from 50 ohm, and LG, LS and Cdc were solved for
       S11 alone: NF 2.54 against NFmin 1.61 dB at tt, and S11 with LG 15% off read -7.54 dB.
     - medium
     - The network searched on the extraction for S11 with LG at ±15%, NF and S21 together
       (sizing/match.py): LG 1.81 nH, LS 0.1 nH, LD 2.13 nH, Cdc 10.8 pF in two cells, RB
       8.8 kohm; TopMetal1 taken off the pad bar.
     - Rows s11_lg_tolerance and nf_gap (NF - NFmin at tt, at most 0.35 dB, on the touchstone
       bench); doc/notes/match-centring.md and doc/notes/match-search.md.
     - s11_lg_tolerance met: -9.47 dB at worst (ff_cold, LG x 1.15). nf_gap unmet at 0.455 dB
       after three attempts: the pad's shunt capacitance leaves the source too little real part
       for M1's optimum, open in signoff/pending.
   * - L3
     - ESD into the powered IP from a supply that can't absorb it: the clamp never fires in
       hbm_powered, whose ideal supply swallows the discharge.
     - high
     - A hold that works from a powered state: a three-stage driver, MRF holding the keeper from
       the first ns, a stronger re-arm (MS 8 um, RF 200 kohm, CF on n1) and a level hold that
       drains a discharge's tail; hbm_powered drives the rail through rsup.
     - Rows hbm_powered_rail, hbm_powered_clamp_devices, hbm_powered_vgs and
       hbm_powered_release at rsup 1, 5 and 20 ohm; esd_powered_pd, _ps, _nd and _ns (supply
       behind 5 ohm); doc/notes/clamp-powered-hold.md.
     - Met on the extraction: rail at most 1.98 V, clamp devices 1.98 V, M1 Vgs 3.79 V, and
       M1 Vgs at most 3.97 V in the four powered pulses. A hold this short leaves the unpowered
       rows worse: hbm_rail 2.18 V at ff_cold and hbm_repeat_rail 2.78 V, both open in
       signoff/pending with their attempts, and five crossing cases kept as rows of
       signoff/crossings.toml.
   * - L4
     - A fast supply edge latches the clamp across a powered rail for 2 to 17 us.
     - high
     - The hold's timer RT charges C2 at a rate that follows the rail, so the hold ends after 0.4
       to 0.75 us whatever the supply's resistance; MN is weak, so the release is slow enough
       not to fire the detector again.
     - Rows supply_edge_on_time, supply_edge_vdd and hot_plug_release (10 and 100 ns edges
       through 0, 5 and 20 ohm) on the supply_edge bench.
     - Met on the extraction: on-time at most 0.75 us, vdd at least 1.01 V from 1 us after the
       edge starts.
   * - L5
     - M1's source bus (2.3 ohm end to end) and the port access were neither drawn nor
       extracted; 0.6 ohm in M1's source puts the mirror ratio at 0.964 at ss_cold.
     - medium
     - Sources on Metal2 to a bus strapped on Metal2 to Metal5, fed at its middle by a 20 um
       tab to the s pad at the cell's edge; g, d, rfout and iref brought to pads at the cell's
       edges on both top metals.
     - Row mirror_ratio on the extraction with the source's resistance.
     - Met: the source extracts at 0.42 ohm; mirror_ratio 0.979 to 1.005 at 1.08 and 1.32 V.
   * - L6
     - The pad's DC floated on the diodes' leakage (0.01 to 0.86 V over the corners) and NF
       followed it by up to 0.15 dB.
     - medium
     - Rpd, 21 kohm of rppd from g to vss, holds the pad at 0 V through LG; its noise is in every
       noise figure.
     - The sp bench prints pad_dc_v at every corner.
     - Met: the pad sits at about 0.1 uV at tt. hbm_powered counted Rpd's current as the clamp's
       until the bench took LG's current off (doc/notes/hbm-powered-pad-path.md).
   * - L7
     - Merging M1's fingers with m gave 29 fingers one draw of the kit's dl, so the mismatch rows
       were too optimistic.
     - medium
     - The replica's four fingers are four instances and M1's go four to an instance, its
       extraction's only grouping; against 120 draws that overstates the mirror's spread by
       about 5%. Every row runs on this one netlist (doc/notes/core-extraction.md).
     - Rows mirror_sigma, nf_mismatch and s21_mismatch; tests/test_extracted.py checks the
       grouping.
     - Met: mirror_sigma 3.57%, nf_mismatch 2.36 to 2.44 dB, s21_mismatch 14.36 to 14.82 dB.
   * - L, M2's gate
     - M2's gate wiring was not extracted either (8 ohm by hand: +0.07 dB NF).
     - low
     - M2 drawn as M1, 64 fingers of 2.5 um contacted at both ends.
     - The extracted vg2 resistance and the nf row.
     - Extracted at 2.75 ohm, through Cg2's feed on Metal3; not lower.
   * - L, pad bar
     - kpex joined the labels of the pad bar, so about 0.15 ohm of the D_B path was missing in ND
       and NS.
     - low
     - D_T and D_B take the bar at labels of their own (rfin_dt, rfin_db), joined through the
       extracted bar.
     - Rows esd_nd and esd_ns; tests/test_pexmerge.py.
     - Met: esd_nd 3.31 V and esd_ns 3.31 V at worst.
   * - L, Cdc's plate
     - Cdc's Metal5 plate put 19 fF of M1's gate over the substrate, unshielded.
     - low
     - Cdc's top plate is now g1 and its Metal5 plate g, on the coil's side, where 68 fF to the
       substrate is part of the input network the search solves; no shield was drawn.
     - The s11 and nf rows.
     - Met as stated.
   * - S1
     - The PNPN can't be drawn with the kit's pnp: pnpMPA's collector is its ptap ring, which the
       kit's LVS ties to the substrate, so the node between the pnp's collector and the npn's
       base is not a net.
     - high
     - The PNPN drawn alone (layout/pnpn.py, two pnpMPA and two npn13G2 with a separate
       substrate tap) and put through the kit's LVS; it is not drawn in the product.
     - ``signoff run signoff/pnpn.toml`` (LVS); the pnpn_cut bench of esd4kv/pnpn.toml, which
       cuts a 20 mA trigger after 20 ns, at five corners; doc/notes/pnpn-lvs.md.
     - Out of reach, open in signoff/pending (pnpn:lvs, direct_scr_path): LVS finds p and the
       substrate shorted. On the cards the PNPN with p kept latches but holds 10.3 to 11.8 V at
       2.67 A, and with the collector on vss 12.5 to 13.9 V.
   * - S2
     - 2.67 A and 100 fF don't fit the kit's bipolar cards.
     - high
     - Candidates measured first on single-cell benches at every corner, printing the pad voltage
       at 2.67 A, the pad's C and G at 5.8 GHz and each bipolar's current per Nx; an aborted run
       counts as failed.
     - ``make candidates`` (esd4kv/candidates.toml, tools/candidates.py);
       doc/notes/esd-4kv-candidates.md.
     - Measured: a diode-triggered npn13G2 of one to ten devices aborts at 2.67 A in its
       self-heating; twenty hold PS at 2.58 V but add 413 fF and 2.7 mS. No direct path is drawn,
       and esd4kv_ps (5.67 V) and the other positive 2.67 A rows are open in signoff/pending.
   * - S3
     - NS and ND fail first at 2.67 A: two diodevss_4kv drop 4.97 V.
     - high
     - D_B is three diodevss_4kv, drawn below the ESD column, with the pad tapped between D_B and
       D_T on a 10 um TopMetal2 bar (0.114 ohm to the D_B).
     - Rows esd4kv_ns, esd4kv_nd, esd4kv_powered_ns and _nd; the fault esd_db_bar_narrow (the bar
       under the D_B at 3 um) fails esd4kv_ns; doc/notes/esd-4kv-network.md.
     - Met on the extraction: NS 3.88 V and ND 3.87 V at ss_cold, 3.25 V powered. The fault reads
       4.13 V.
   * - S4
     - npn13G2's card models avalanche, so a take-over without the trigger could be mistaken for
       one from the trigger.
     - medium
     - Take-over counted only from the trigger chain, with VCB inside the card's fitted range;
       the candidates are run with the chain removed as well.
     - The npn_ps bench with chain = 0; doc/notes/esd-4kv-candidates.md.
     - Run: without the chain twenty devices turn on at 1.7 to 2.2 V at four corners and not at
       ff_cold; not counted. No npn is drawn.
   * - S5
     - The RF budget counted the path's capacitance and not its loss.
     - medium
     - G ≤ 0.2 mS beside C ≤ 100 fF in the candidates' judgement; the input network re-solved on
       the extraction, which holds the whole pad admittance.
     - The candidates' 5.8 GHz admittance prints; rows nf_tt and nf_gap; sizing/match.py.
     - D_B adds under 0.02 mS. The added 100 fF cost 0.2 dB of NF: nf_tt reads 2.60 dB against
       2.3 dB after three recorded attempts, open in signoff/pending.
   * - D1
     - Powered rows read as the IP at 200 uA; their benches give about 100 uA. K stated
       without ground inductance.
     - low
     - Conditions, ESD section, vss pin say both.
     - esd_powered, supply_edge at 200 uA; sp with vss inductance.
     - Stated.
   * - K1
     - M1.e: two tap straps 0.2 um from gate pads; the kit's deck does not fire it, so DRC read PASS.
     - medium
     - Straps end at the taps' Metal1, 0.28 um off (doc/notes/core-layout.md).
     - KLayout space check outside CI, 2026-12-24; none in CI.
     - Fixed; unguarded.
