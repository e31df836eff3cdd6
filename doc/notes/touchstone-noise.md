# Touchstone files: ngspice's sp noise parameters are referred to the circuit's temperature

`make touchstone` runs the bench touchstone (benches/touchstone.sp) at each corner: one `sp` sweep
with the noise flag (`sp lin 399 1e8 2e10 1`), which adds NF, NFmin, Rn, SOpt and the correlation
matrix Cy to the S-parameters. `python3 -m matchguard.post touchstone` writes them as
matchguard.s2p with a noise block, and tools/touchstone.py copies each corner's file to
build/touchstone/matchguard_CORNER.s2p.

**Trap.** ngspice-45 refers NF and NFmin to a source at the circuit's own temperature, not to
T0 = 290 K, while Touchstone's noise data are read against 290 K. Measured on resistors alone: a
matched 6 dB pi reads NF = NFmin = 6.000 dB and Rn = 46.62 ohm at -40, 27 and 85 C, while its
Cy_1_1 grows with the temperature (4.30, 5.54 and 6.61e-22 A²/Hz at 233, 300 and 358 K). Taken
as they are, the files would read 0.4 dB low at 85 C (the extracted IP at ss_hot: 2.56 dB raw,
2.99 dB referred, for a 50 ohm source).

**Fix.** The amplifier's excess noise is (F_T - 1) k T, so against T0

    F = 1 + (F_T - 1) T / T0,        Rn = Rn_T T / T0,

and the optimum source reflection, a ratio of Cy's terms, does not move. matchguard.noise's
`refer_to_t0` does this, and the post step takes T from ngspice's own log line "Doing analysis at
TEMP = ..." of the run, so a corner or an `--at temp=...` can't disagree with it. The file's
comment lines give the corner, the circuit's temperature and the reference.
matchguard/characterise.py meets the same trap in its device noise runs and passes the circuit's
temperature to model.ca_to_cy.

**Checks.** tests/test_noise.py runs both analyses at -40 and 85 C. A matched 3 dB pi, referred,
gives 1 + (L - 1) T / T0 and the figure of `.noise` with a noiseless source, and for a reactive
two-port with gain the NF for a 50 ohm source computed from the referred NFmin, Rn and SOpt equals
the `.noise` figure within 0.001 dB. tests/test_post.py runs the post step on a deck at 85 C
(tests/cases/spnoise.sp) and reads its file back with scikit-rf. On the extracted IP the NF that
the files give for a 50 ohm source lies within 0.01 dB below the nf row at every corner (the
datasheet's table of noise parameters has both). The two benches couple rfin through different
capacitors (100 nF and 100 pF), which was not separated out.

The bench is in signoff/benches.toml, but no row reads it, and `signoff run` leaves such benches
out ("not run, as no row uses them"), so CI does not run it.
