# noise: a source resistor with temp=16.85 is not at 290 K in ngspice-45

**Failure.** The pytest of design-review F3 (a matched resistive attenuator's NF equals its loss,
within 0.05 dB) failed when the 50 ohm source carried the instance parameter `temp=16.85`, as
the noise bench's source does: a 3 dB pi read 3.20 dB.

**Cause.** In ngspice-45 on this machine a resistor's `temp` instance parameter sets a noise
temperature of temp + 273.15 K + TNOM (in C), not temp + 273.15 K. Measured with a 50 ohm
source into a noiseless 50 ohm load (`inoise^2 / 4 k R`), default TNOM of 27 C:

| source resistor | circuit `.temp` | noise temperature |
|---|---|---|
| `temp=16.85` | 27, 16.85 or -40 | 317.0 K |
| `temp=-273.15` | 27 | 27.0 K |
| `temp=16.85`, `.options tnom=50` | 27 | 340.0 K |
| no temp (`.temp 16.85`) | 16.85 | 290.0 K |
| `dtemp=-10` | 27 | 290.2 K |

So the source's own noise reads 10 log10(317/290) = 0.39 dB high. With a noisy source in
inoise, NF = 10 log10(inoise^2 / 4 k T0 Rs) reads high by 10 log10(F + 0.093) - 10 log10(F):
0.2 dB at an NF of 3 dB, and 0.25 dB at the 2.29 dB the noise bench printed at tt (which puts
the true figure near 2.05 dB). `noisy=0` is honoured (a 50 ohm load with it adds nothing).

**Fix (in matchguard/).** `python3 -m matchguard.post noise_quiet` reads the same
`wrdata noise.txt inoise_spectrum` from a deck whose source resistor is `noisy=0` and gives
NF = 10 log10(1 + inoise^2 / 4 k T0 Rs): the amplifier's own noise over the source's at exactly
290 K, whatever temperature ngspice gives the source. Tested: a 3 dB and a 10 dB pi at 290 K
read their loss within 0.05 dB. The `noise` kind (source noisy at 290 K) stays, and its test
with `temp=16.85` stays in as an expected failure. The noise bench's source is now `noisy=0`,
and the bench's post step is `noise_quiet`.

Runs: standalone ngspice-45 decks in a scratch folder and `python -m pytest -q tests`,
2026-12-22; resistors only (no kit devices).
