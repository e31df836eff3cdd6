# Linearity on the transistors

The specification's iip3 row judges the model. The transistors' own IIP3 and P1dB are measured by
two transient benches outside CI, so the model has a figure to be held against. `make linearity`
runs both at tt on the extracted core and on the schematic through linearity/linearity.toml,
which includes signoff/benches.toml and carries the five locked corners. The configurations in
signoff/ never run these benches.

## Two-tone bench

benches/linearity.sp powers the whole IP up as the function bench does and applies two tones at
5.7975 and 5.8025 GHz from 3 us, first at −38 dBm a tone (available power of the 50 ohm source)
and from 3.6 us at −33 dBm. The level steps where both tones cross zero. Each level is read over
400 ns after 200 ns of settling (3.2 to 3.6 us and 3.8 to 4.2 us). The window is two periods of
the 5 MHz spacing and holds whole periods of every tone and product, so each falls on an FFT bin
with no window function.

The deck integrates with trap at a fixed 4 ps step and reltol 1e-5. `trtol=1e6` turns the
truncation-error control off, and `itl4=100` keeps a slow Newton step from being cut, so every
point lies on the 4 ps grid and the post reads the simulator's own points. The post (`python3 -m
matchguard.linearity two_tone`) refuses a window whose points are not on a uniform grid, and an
IM3 product less than 20 dB above the largest empty bin near the tones.

| figure | meaning |
|---|---|
| iip3_dbm | Pin + (Pfund − Pim3) / 2 at −38 dBm a tone, the two IM3 products' mean power |
| iip3_lower_dbm, iip3_upper_dbm | the same from 2 f1 − f2 and from 2 f2 − f1 alone |
| iip3_high_dbm | iip3_dbm at −33 dBm a tone |
| im3_slope | rise of the IM3 products in dB per dB of tone power from −38 to −33 dBm |
| gain_db | transducer gain of the tones at −38 dBm |
| floor_dbc | largest empty bin near the tones against the fundamental |

The configuration holds two rows of its own: iip3_transistors (at least −10 dBm, the bar of the
specification's stretch row on the model, printed only) and im3_slope (2.7 to 3.3).

## Compression bench

benches/compression.sp applies one 5.8 GHz tone from 3 us and raises it from −30 to −10 dBm in 1
dB steps, one every 100 ns, each step at a zero crossing. The post (`python3 -m
matchguard.linearity compression`) reads each level over its last 40 ns (232 periods) and prints
the gain at −30 dBm and the input power at which the gain has fallen 1 dB below it (p1db_dbm),
interpolated between levels. Between the 40 ns before the read window and the read window itself,
the gain moves less than 0.002 dB at any level (tt, schematic).

## Results

Every run below is one call on 2026-12-22, with one ngspice thread:

    signoff sim linearity/linearity.toml BENCH --corner CORNER [--schematic] --samples 0 -j 1

The two model columns come from the model bench (`signoff sim signoff/matchguard.toml model
--corner CORNER [--schematic]`). The first model took M1's current in vgs alone and read 7.4 to
8.4 dB high (doc/notes/model-iip3.md). The model now takes M1's current in vgs and vds and M2's
in its drain and source voltages, and its gate conductance as a charging loss that grows as f².
The first model's column was run by hand (`python3 -m matchguard.characterise` with the run's
netlist), before the bench was in the configuration.

| corner | netlist | IIP3 (dBm) | lower / upper | IIP3 at −33 dBm | IM3 slope | gain (dB) | first model (dBm) | model (dBm) | wall time |
|---|---|---|---|---|---|---|---|---|---|
| tt | extracted | −3.96 | −3.94 / −3.98 | −4.10 | 3.05 | 16.52 | +4.20 | −3.36 | 507 s |
| ss_hot | extracted | −4.80 | −4.80 / −4.81 | −4.95 | 3.05 | 16.01 | +3.64 | −4.35 | 453 s |
| ff_cold | extracted | −3.03 | −2.99 / −3.07 | −3.12 | 3.03 | 16.53 | +4.36 | −1.92 | 435 s |
| tt | schematic | −4.29 | −4.25 / −4.33 | −4.41 | 3.04 | 16.63 | +3.54 | −2.79 | 201 s |
| ss_hot | schematic | −5.47 | −5.46 / −5.49 | −5.61 | 3.05 | 16.46 | +2.64 | −4.31 | 211 s |
| ff_cold | schematic | −3.13 | −3.08 / −3.19 | −3.20 | 3.02 | 16.18 | +4.22 | −1.02 | 201 s |

| corner | netlist | gain at −30 dBm (dB) | input P1dB (dBm) | output P1dB (dBm) | wall time |
|---|---|---|---|---|---|
| tt | extracted | 16.51 | −15.81 | −0.30 | 613 s |
| tt | schematic | 16.62 | −15.44 | +0.19 | 266 s |

The model reads 0.45 to 1.1 dB above the transistors on the extracted core and 1.2 to 2.1 dB on
the schematic; the first model read 7.4 to 8.4 dB high. doc/notes/model-iip3.md gives the cause. The
issue that asked for these benches quoted −3.7 dBm at tt and ss_hot, −4.3 dBm at ff_cold and
−16.6 dBm P1dB at tt, on the schematic with the same tones, window, step and reltol, from runs
that were not kept. The runs above do not reproduce them, and the difference is not explained.

## On the redrawn input stage

The tables above are from the core before its input stage was redrawn (M1 as 60 fingers of
3.66 um, Cdc 1.8 pF). `make linearity` at tt on the present extracted core (2026-12-22) gave an
input P1dB of −13.9 dBm and an output P1dB of −0.41 dBm, with 14.52 dB of gain at −30 dBm. The
two-tone post refused its figure: at −38 dBm a tone the IM3 products (−97.0 dBm) lie within
20 dB of the run's numerical floor (−106.5 dBm), since the stage's gain and IM3 both fell. The
bench needs higher tones or a lower floor before it gives a transistor IIP3 on this core; it was
not rerun. The model reads −1.51 dBm at tt on the same netlist (model bench of the sign-off run).

## Rejected and check runs

All at tt on the schematic, 2026-12-22. The first run with the signoff command above used the
deck without `trtol` and `itl4`: the post refused it (wall time 227 s), because the
truncation-error control had cut about one step in seven below 4 ps (287,003 points in the 1 us
read span instead of 250,001). Its points, resampled onto the 4 ps grid by cubic splines in
scratch, gave −4.30 dBm.

The other checks ran ngspice directly on copies of the bench's generated deck.

| deck | IIP3 (dBm) | gain (dB) | wall time |
|---|---|---|---|
| fixed 4 ps step, reltol 1e-5 (the bench) | −4.289 | 16.632 | 210 s |
| fixed 4 ps step, reltol 1e-6 | −4.288 | 16.632 | 213 s |
| fixed 2 ps step, reltol 1e-5 | −4.288 | 16.613 | 401 s |
| from the operating point, tones from 100 ns, read 300 to 700 ns | −4.293 | 16.636 | 40 s |

The last deck starts with the supply at its value instead of the ramp. It is the one that the
experiments of doc/notes/model-iip3.md use.
