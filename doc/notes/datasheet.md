# Datasheet: the benches' curves and the generator

doc/datasheet.rst's generated regions and the PNGs in doc/img are written by tools/datasheet.py
from the last `signoff run signoff/matchguard.toml` (values.csv, report.json and the bench
folders), the Touchstone files and build/gds/core.gds. `make datasheet` makes all of them fresh.

## Curves from the sign-off benches

Three benches write what the curves need, without a change to what they print:

| bench | change |
|---|---|
| noise | `.noise` sweeps 3 to 9 GHz in 100 MHz steps (61 points) instead of 5.8 GHz alone, and nf_db is still read at 5.8 GHz, a grid point |
| esd_ps | after its figures, `wrdata esd_ps.txt v(pad) v(vddn) vgs` (one time column, named) |
| hbm | saves v(pad) as well, and writes hbm.txt in the same way |

Check: every figure the three benches print at the five corners (nf_db, the four of esd_ps and
the five of hbm) is the same in every printed digit in the sign-off run before the change and in
the `make datasheet` run after it, both on the extracted core on 2026-12-22. For example nf_db
is 2.54216 at tt, esd_ps's vgs_peak_v 3.07818 at ss_hot and hbm's rail_peak_v 1.48726 at
ss_hot in both. The S-parameter curves use the sp bench's decade and band sweeps
as they were.

## Rows and their status

The status of a gating row is report.json's verdict: met, unmet, or "not in this run" where its
bench is missing, with "(pending)" for a row in signoff/pending. A stretch row is judged against
its limits from values.csv, because the report lists stretch rows only as notes. The generator
stops when the two sources disagree: a pending row that the run passes, a passed row whose
figures miss, or a failed row whose figures all hold. The model rows (model_nf, iip3, s11_model)
read "not in this run" in a run without the bench model (tests/test_datasheet.py), and are
otherwise taken like any other row, with "model" as their source.

## Traps met

- `signoff sim` runs every corner it is given at once (five ngspice processes for one bench),
  and empties its folder on each call. tools/touchstone.py therefore calls it for one corner at
  a time and copies that corner's file out before the next call.
- The layout picture was 81.5 kB (540 x 900 pixels, RGB). The generator writes it with a
  32-colour palette (35 kB) and the curves with 48 colours (10 to 19 kB).
- The rows' descriptions hold |delta| and |Vgs|, which reStructuredText reads as substitutions.
  The generator escapes them, and tests/test_datasheet.py parses the committed file with docutils
  and fails on a warning.
