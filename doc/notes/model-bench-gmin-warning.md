# Model bench: a gmin-stepping warning taken for a failure

**Failure.** `make schematic` stopped the model bench at ss_cold on the schematic: its whole-IP
deck (operating point and .noise) logged "Warning: singular matrix: check node xdut.g1", and
the bench took every line with "singular" in it as a failed simulation, so model_nf, iip3 and
s11_model had no figure there.

**Cause.** At -40 C the first Newton step of the operating point meets a singular matrix at
M1's gate, which hangs on RB alone. ngspice then starts dynamic gmin stepping, which completes,
and the operating point and the noise analysis run to the end. The noise bench of the same
netlist has the same warning and its figure is good.

**Fix.** The bench now fails on the lines that say an analysis failed (an error, an aborted
analysis, no convergence, a timestep too small, a missing vector) and not on the warning.
tests/test_model.py holds a log with the warning and four failing logs. With the fix the model
bench at ss_cold on the schematic gives nf_error_db 0.010 (`signoff sim
signoff/matchguard.toml model --schematic --corner ss_cold`, 2026-12-22).
