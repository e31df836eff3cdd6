# The model fault: a Cg2 slip that moves NF

The model takes M2's gate as an AC ground, so a slip in M2's gate bypass (Cg2) is one that the
transistors follow and the model does not. The first candidate was Cg2 entered at a tenth of its
area (12.65 x 12.65 um instead of 40 x 40 um). It is not caught. The transistors' NF rose by only
0.03 to 0.05 dB, and nf_error_db stayed between 0.038 and 0.067 dB over the five corners
(`signoff sim signoff/matchguard.toml model` on a patched copy of the extracted core, 2026-12-22).

A hundredth of the area (4 x 4 um) was tried next at tt. NF moved by 0.06 dB (2.588 dB), but S21
fell from 16.5 to 14.4 dB and S11 rose to -10.05 dB. No row of the specification fails there,
because S21 and S11 are still inside their limits. The model's S21 (17.17 dB) is 2.8 dB above the
transistors', but no row compares the two. The vg2 node keeps the bias cell's 0.6 pF filter
capacitor, and M2's noise reaches the output weakly, which is why NF hardly moves.

The fault kept is Cg2's bottom plate entered on x (M2's source) instead of vss. At 5.8 GHz the
2.4 pF then ties M2's gate to its source, so M2 no longer works as a common-gate stage. The
transistors' NF rises to 5.49 dB at tt (2.97 dB above the model), and model_nf fails at every
corner with 2.37 to 3.62 dB (`signoff run signoff/matchguard.toml --only faults`, 2026-12-22). The
fault is tests/faults/cascode_cg2_source.patch, with tests/faults/cascode_cg2_source.py making the
same change in the copy's extracted netlist.
