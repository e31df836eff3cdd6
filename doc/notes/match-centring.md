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
