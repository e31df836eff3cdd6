# Model IIP3 reads high against the two-tone transient

The model's IIP3 follows from M1's drain-current power series (gm1, gm2, gm3 from a DC sweep of
M1 alone at its in-place bias) and the network's transfers at the tone, at the tone spacing and at
twice the tone. At tt on the extracted core it gives +4.2 dBm (`signoff sim` of the model bench,
2026-12-22), against −4.0 dBm from the two-tone transient on the same netlist
(`signoff sim linearity/linearity.toml linearity --corner tt`, on the linearity branch).

At −38 dBm a tone, the gate-source amplitude is about 6.9 mV. There M1's power series
(gm1 56.8 mS, gm2 0.167 A/V², gm3 0.054 A/V³) puts IM3 about 89 dB below the fundamental at the
device, where the transient shows 68 dB. Some nonlinearity that the model leaves out is therefore
about 21 dB stronger than M1's gm. Candidates not yet separated: M1's gate capacitance against
vgs, the bias network at the 5 MHz spacing (vddc ripple reaching vg1 through RB), and the
drain-side terms of M1 and M2.

A first cut had RB as a series r and c (about 6.6 kohm with 2.9 fF), which opened RB at the
tone spacing. RB is now r with its own capacitance across it (about 20 kohm), and the IIP3 moved
from +3.4 to +4.2 dBm. NF did not change (2.52 dB model, 2.54 dB transistors).

Open: the iip3 row is a stretch row and is printed only. The cause above is not found yet.
