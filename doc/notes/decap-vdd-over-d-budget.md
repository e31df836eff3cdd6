# decap: abs(v(vdd)/v(d)) is over its 0.1 budget from 0.22 to 0.66 GHz (open)

**Failure.** pdn bench, first-cut decap: vdd_over_d_max = 0.136 at 0.39 GHz (tt), 0.157 at
0.41 GHz (ff_cold), 0.119 at 0.38 GHz (ss_hot). Over 0.1 from 0.23 to 0.60 GHz at tt (0.22 to
0.66 GHz at ff_cold). At 1.5 GHz the ratio is 0.018, at 5.8 GHz 0.0006. abs(Z(vdd)) stays
under 3.8 ohm everywhere (budget 15 ohm).

**Cause.** The ratio is about [Zn/(Zn + Z_LD)] x [Z0/(Rf + Z0)], where Z_LD is LD (9.0 ohm
fixed series loss plus 2.47 nH), Zn the core rail (bank in parallel with Rf + Z0) and Z0 the
pad rail without the filter (bond wire with the vdd bank and its damping branch). Near 0.4 GHz
LD isolates little, and Z0 peaks where the bond wire meets the vdd bank. Less of either costs
something that has a row or a budget:
- Rf is held by the 50 mV drop at 8.5 mA (5.3 ohm typical, 5.7 ohm at wcs and 85 C); 9.1 ohm
  gave 0.087 at tt but would drop 77 mV at 8.5 mA.
- No bank and no damping branch on vdd (Rf 6.7 ohm, 24 cells on vddc) gave 0.081, but
  abs(Z(vdd)) then peaks at 6.6 ohm at 4.6 GHz, and 5.8 GHz supply noise reaches the pad
  through D_T, which sets S23 (S13 is -38.6 dB at tt; S23 follows it through S21).
- A bigger core-rail bank helps slowly: 27 cells with Rf 5 ohm gave 0.109 at tt
  (a scratch ideal-element sweep, with LD at 2 nH, put 0.1 at about 0.2 mm^2 of cap_cmim).

**State.** Left over budget in the first cut; no row depends on it. The rows it guards are met
with margin at the three corners run: K (k_min at least 1.83; K below 2 GHz at least 2.35,
at ff_cold) and supply rejection (39.3 dB tt, 39.4 dB ff_cold, 40.5 dB ss_hot). If core and
bias settle at 5 mA in all, Rf can rise to about 9 ohm (45 mV typical, 50 mV at wcs and 85 C),
which brings the ratio to about 0.09 at tt.

Runs: pdn in a scratch copy with the kit's corner libraries and the leaf cells as signoff writes
them; sp and supply with `signoff sim`; tt, ff_cold, ss_hot; 2026-12-22; schematic with
estimated wire loads.

On the extracted core with the final LD (2.05 nH) the ratio is higher: 0.164 at 0.62 GHz at tt,
0.143 (ss_hot), 0.140 (ss_cold), 0.189 (ff_cold) and 0.193 at 0.54 GHz (ff_hot), with
abs(Z(vdd)) at most 3.78 ohm (`signoff sim signoff/matchguard.toml pdn`, 2026-12-22). The budget
stays open in signoff/pending.
