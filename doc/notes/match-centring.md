# Input match against the LG tolerance and the extracted pad

LG, LS, LD, Cdc and Cout are searched with scipy's Nelder-Mead on the sp deck that signoff
writes (`signoff sim signoff/matchguard.toml sp --corner C`), edited and rerun in ngspice at the
five corners with LG at 0.85, 1.0 and 1.15 of nominal, so the search sees the same netlist as
the bench. The row `s11_lg_tolerance` then runs the sp deck as bench `sp_lg` with the top's
`lgscale` at 0.85 and 1.15.

## First cut

The S11 minimum sat at 5.82 to 5.89 GHz, so a coil 20% low gave −8.51 dB at ss_hot, and the
output L-section resonated at 5.66 GHz (tt) and 5.50 GHz (ss_hot), which put the S21 peak under
the band (5.62 and 5.50 GHz).

## Attempts on the ±15% row

| attempt | change | worst S11, LG at 0.85 and 1.15 | worst S11, LG nominal |
|---|---|---|---|
| 1 | LG 2.90, LS 0.23, LD 2.31 nH on the schematic with estimated wire loads (40 fF on the pad) | −10.34 dB (ff_hot) | −19.0 dB |
| 2 | the same search with the loads that kpex found on the drawn core (225 fF more on the pad, 33.5 fF on g1, 25.8 fF on s, 24.1 fF on d); LG 2.67, LS 0.115, LD 2.28 nH, Cdc 34.5 um square; then LD 2.05 nH on the extracted core | −7.93 dB predicted; −7.54 dB on the extracted core (ss_cold, LG high) | −16.4 dB |
| 3 | as 2 with S11 alone as the objective | −8.90 dB (LG 2.50, LS 0.14, LD 2.44 nH, Cdc 43.3 um) | −15.5 dB, S21 peak at 5.44 to 5.72 GHz |

On the extracted core itself (`signoff run signoff/matchguard.toml`) attempt 2's values put the
S21 peak at 5.50 to 5.75 GHz, lower than the loaded schematic predicted, and the ±15% row read
−7.15 dB. LD was then set to 2.05 nH on the extracted decks: the peak is 5.82 GHz at tt and 5.75
to 5.96 GHz over the corners, nominal S11 is −16.4 dB or better, and the ±15% row reads −7.54 dB
(ss_cold, LG high), its best figure on the extracted core.

The pad net of the drawn core holds about 610 fF (the seven ESD cells' junctions, about 350 fF,
their own metal, about 150 fF, the pad bar and the bond pad). That halves the real part the
series branch must present (R' from about 36 to 24 ohm), so a 15% LG error (about 16 ohm of
reactance) moves S11 about twice as far as in the first cut. Attempt 3 gains 1 dB only by moving
the gain off the band, so the design keeps attempt 2. The row stays pending with its best figure;
the way out is less pad capacitance (fewer or smaller ESD cells, which the ESD rows don't allow
with the kit's cells) or a lower-Q match with its noise cost.

With attempt 2's values and the extracted loads at the five corners (LD 2.28 nH, schematic): S21 16.7 to 17.8 dB, NF 1.86
to 2.95 dB, nominal S11 −16.4 dB or less, esd_ps Vgs 2.59 to 2.93 V, rejection 39.4 dB or more.
The figures on the extracted core are in the README.

## Attempt 4: a larger Cdc, on the netlist only

With the model in place the input network was searched again on its own network (scipy's
Nelder-Mead on matchguard.model with the five corners' parameter files of the sign-off run, LG at
0.85 and 1.15). With LG and LS alone the model's best was -8.17 dB. With Cdc free as well it
found -9.35 dB at LG 2.42 nH, LS 0.19 nH and Cdc 8.1 pF, four and a half times the drawn 1.79 pF:
a larger Cdc leaves less of the gate's reactance for LG to cancel, so the same 15% of LG moves
S11 less.

The transistors were then run on a scratch copy whose extracted netlist and schematic had Cdc at
73.3 um square (about 8.1 pF) and LS at 0.191 nH, with LG re-centred (`signoff sim
signoff/matchguard.toml sp_lg` and `signoff run signoff/matchguard.toml --only spec -j 3`,
2026-12-22). The capacitor was not redrawn, so its own wiring is missing from these figures.

| LG (nH) | worst S11, LG at 0.85 | worst S11, LG at 1.15 |
|---|---|---|
| 2.416 | -10.99 dB (ff_hot) | -7.98 dB (ff_cold) |
| 2.33 | -9.53 dB (ff_hot) | -9.29 dB (tt) |
| 2.28 | -8.80 dB (ff_hot) | -10.19 dB (tt) |

At LG 2.33 nH the row reads -9.29 dB and every other row holds except startup: 2.03 us at
ss_cold against 2 us, because RB (Cdc + Cgs) grows with Cdc. With RB shortened from 40 to 24 um
(about 12 kohm) startup is 1.53 us, NF 2.88 dB at worst (3.00 dB drawn) and the row -9.29 dB.
The same copy gave S21 14.6 dB at worst (15.4 dB drawn), esd_ps 3.51 V at worst (3.08 V drawn,
the divider Cdc/(Cdc + Cgs) rising from 0.86 to about 0.96) and K at least 1.68 (1.28 drawn).

So the row can be met with the kit's devices, but only with Cdc redrawn at about 8 pF and RB
at about 12 kohm. 8 pF of cap_cmim (about 5400 um2) does not fit where Cdc is drawn, beside Cf
and the bias; the core's floor plan must change for it, and the row stays pending until the core
is redrawn and the whole sign-off run passes on its extraction.

## The redrawn input stage: the row met, the noise match short

With M1 and M2 redrawn for low gate resistance and extracted with it (doc/notes/input-stage-layout.md),
Rpd on g and Cdc free, the network was searched again with `python3 sizing/match.py` for S11
with LG at 0.85 and 1.15, NF and S21 together (doc/notes/match-search.md), each point on
ngspice at the five corners. The project row nf_gap (NF − NFmin at tt, at most 0.35 dB) was
added with this work; its attempts are the last three lines.

| attempt | netlist | LG, LS, LD (nH) | Cdc (pF), RB (kohm) | worst S11, LG ±15% | NF tt, worst (dB) | NF − NFmin (dB) | S21 tt (dB) |
|---|---|---|---|---|---|---|---|
| 5 | previous extraction, no gate resistance | 2.057, 0.125, 2.949 | 10.2, 9.5 | −9.67 | 2.33, 2.85 | 0.83 | 17.0 |
| 6 | first draw of the new stage (Metal3 gate plate, 136 fF on g1) | 1.824, 0.130, 2.706 | 10.6, 9.9 | −10.57 | 2.41, 2.95 | 0.54 | 13.8 |
| 7 | the present stage, Cdc drawn as two 59.5 um cells | 1.81, 0.10, 2.13 | 10.8, 8.8 | −9.47 (ff_cold, LG × 1.15) | 2.40, 2.93 | 0.455 | 14.58 |
| 8 | D_B at three cells (about 100 fF more on the pad), coils alone re-solved | 1.785, 0.123, 2.079 | 10.8, 8.8 | −9.50 (ff_cold, LG × 1.15) | 2.60, 3.17 | 0.657 | 14.51 |

Attempt 7's figures are those of `signoff run signoff/matchguard.toml` on 2026-12-22, and 8's of
the same run on 2026-12-23 (doc/notes/esd-4kv-network.md, where a wider M1 is tried as well); 5
and 6 are the search's own. The LG tolerance row is met, so it left signoff/pending. nf_gap stays there.
The optimum source at tt is 28.7 + j23.8 ohm at the pad (Γopt 0.40 at 117°), and the pad's
560 fF in shunt leaves the 50 ohm source about 22 ohm of real part where M1's noise optimum,
seen past the pad, wants about 68 ohm. LG, LS and Cdc sit in series with the source and move
only its reactance, so no setting of the network closes the gap. The search's side study on the
previous extraction (doc/notes/match-search.md) reached 0.29 dB with M1 at twice its width, at
11 mA, with S21 under 15.5 dB at ss_hot and M1's Vds at 0.20 V at ss_cold. Less pad capacitance or
a wider M1 with a new cascode bias are the ways left.
