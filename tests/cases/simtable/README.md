# Cases for tools/simtable.py (tests/test_simtable.py)

Written by hand: small.toml holds one row of each kind (a min row, a max row, a row with both
limits and `at`, an `at` row that signoff/pending may hold open, a stretch row, a mismatch row),
and the csv files are signoff sim's spec/values.csv for it.

| file | what the tests expect |
|---|---|
| met.csv | every row met; margins 5.5, 1.8, 0.02 and 0.01 (nearer limit), 3 and 0.5, 6.6 |
| missed.csv | gain, noise and ratio fail just outside their limits; match is pending under `pending`; reach is a stretch miss |
| match_missed.csv | only match misses: pending under `pending` and `pending_wild`, a failure with no pending file |
| no_noise.csv | noise has no value: MISSING, a failure |
| garbled.csv, short.csv | a value that is not a number, a line short of columns: a failure |
| sim_ok.txt, sim_broken.txt | signoff sim's output with every run giving figures, and with the pdn run failed |
