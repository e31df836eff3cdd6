# function bench: gear integration damps the 5.8 GHz tone

**Failure.** The first function bench (tone on from 3 us, 40 periods taken after 12 ns) read a
gain that depended on the time step: 14.01 dB with a 4 ps step over the whole run (77 s),
13.92 dB with 5 ps, 13.59 dB with 20 ps, all with the project's `method=gear`, at tt, with the
cascode of that day.

**Cause.** Second-order gear integration damps a sinusoid by an amount that grows with the step:
at 20 ps (8.6 points a period) the tone loses 0.4 dB.

**Fix.** The deck sets `.option method=trap` for itself (trapezoidal integration does not damp a
sinusoid) and limits the step to 10 ps, storing only the last 29 ns (`tran 4p 3.0189u 2.99u 10p`):
13.96 dB with trap at 10 ps against 13.91 dB with trap at 20 ps, 28 s a run. The other decks
keep gear, which the kit's MOS need for their start-up ramps.

Runs: `signoff sim signoff/matchguard.toml function --corner tt --samples 0`, 2026-12-22.

## Resampled steps read the gain low

**Failure.** The bench resampled the simulator's points (10 ps maximum step) onto a uniform 4 ps
grid with `linearize` before projecting the tone. Linear interpolation between points 10 ps
apart flattens a 5.8 GHz sine, so the gain read 16.19 dB at tt against 16.28 dB from the
simulator's own points.

**Fix.** The projection and the power average are trapezoidal integrals (`integ`) over the
simulator's own time points, with the window's start interpolated on the running integral, so
no value is resampled. The step stays at 10 ps, 43 s a corner. A 4 ps maximum step with the old
resampling read 16.32 dB at 96 s a corner; the sp bench's S21 at 5.8 GHz was 16.35 dB with the
same circuit.
