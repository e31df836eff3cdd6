# Model IIP3 against the two-tone transient

The model's IIP3 follows from M1's drain-current power series (gm1, gm2, gm3 from a DC sweep of
M1 alone at its in-place bias) and the network's transfers at the tone, at the tone spacing and
at twice the tone. At tt on the extracted core it gives +4.2 dBm (`signoff sim` of the model
bench, 2026-12-22), against −3.96 dBm from the two-tone bench on the same netlist. On the
schematic at tt the model gives +3.54 dBm and the two-tone bench −4.29 dBm
(doc/notes/linearity.md lists both runs).

A first cut had RB as a series r and c (about 6.6 kohm with 2.9 fF), which opened RB at the tone
spacing. RB is now r with its own capacitance across it (about 20 kohm), and the IIP3 moved from
+3.4 to +4.2 dBm. NF did not change (2.52 dB model, 2.54 dB transistors).

## Cause

The drain sides of M1 and M2 are left out. At the tones M1's drain (x, M2's source) swings 11.2
mV against 7.3 mV at its gate, in antiphase, because M2's source presents about 29 ohm. M1 sits
at a Vds of 0.355 V, near enough to the edge of saturation that its gm and gm2 move with vds
(gds is 4.2 mS), and the cross terms of its power series in vgs and vds outweigh gm3 (table
below).
M2's drain-source voltage swings 67 mV, and M2 adds its own third-order current from vds2.
Together they lower IIP3 by about 9 dB. M1's charges (its gate capacitance against vgs among
them) cost 0.5 dB, and the ESD pair, the bias feed through RB, vddc and vg2 cost nothing
measurable.

The model also reads 2.2 dB low for a reason of its own, which hides part of the gap. Each
device's admittance is g + jωc with g taken at 5.8 GHz. M1's gate-row conductance there is 47 uS,
close to 1/RB, and it has no counterpart at the 5 MHz spacing. With it the model's vgs at the
spacing is 21.5 uV at −38 dBm a tone, against 8.2 uV in the transient, because the transfer from
drain current to vgs at the spacing is 2.6 times too large. With the gate rows' conductance set
to zero the same parameters give +5.8 dBm, and a transient of the model's own assumptions gives
+5.5 dBm (first row of the ladder below).

| M1 power series, vgs and vds from the bias (A/V^n) | value |
|---|---|
| vgs^3 (gm3) | 0.053 |
| vgs^2 vds | 0.086 |
| vgs vds^2 | −0.048 |
| vds^3 | 0.009 |
| vgs vds | 0.029 |
| vgs^2 (gm2) | 0.167 |

## Experiments

Every experiment ran on the schematic on a scratch copy of the IP, at tt and a few again at
ss_hot, with the two-tone bench's source, integration (trap, fixed 4 ps step, reltol 1e-5) and
post, at −38 dBm a tone. To save time each copy starts from its operating point with the tones on
from 100 ns and reads 300 to 700 ns (40 s a run against 200 s). On the unchanged IP this reads
−4.29 dBm at tt and −5.47 dBm at ss_hot, like the bench. The copies and their scripts are not
committed.

One part made ideal at a time, the rest transistors (IIP3 in dBm, step against the unchanged IP
in dB):

| change | tt | step | ss_hot | step |
|---|---|---|---|---|
| none | −4.29 | | −5.47 | |
| ESD pair as its small-signal RC at bias (246 fF + 0.83 ohm to vdd, 109 fF + 1.43 ohm to vss) | −4.29 | 0.0 | not run | |
| vg1 held by an ideal source at RB's far end | −4.27 | +0.03 | −5.46 | +0.01 |
| vddc held by an ideal source | −4.27 | +0.02 | −5.45 | +0.02 |
| vg2 held by an ideal source | −4.29 | 0.0 | not run | |
| M1 as its DC current in vgs and vds (fifth-order fit over ±50 mV) with linear capacitances | −3.80 | +0.5 | −5.05 | +0.4 |
| M1 as its DC current in vgs alone, with linear gds and capacitances | −1.99 | +2.3 | −3.13 | +2.3 |
| M2 as a linear VCCS (gm, gmb, gds at bias) with linear capacitances | −1.37 | +2.9 | −3.19 | +2.3 |
| ideal cascode: M1's drain held at its bias, its current copied into d | +6.18 | +10.5 | rejected | |

Rejected runs: the ideal cascode at ss_hot found a false operating point (vg1 at 8.7 V). M1 as
a polynomial first found one too at tt (gain −24 dB), before the fit's arguments were clamped at
±80 mV and the nodes given their bias as a nodeset. M1 and M2 written as their full 5.8 GHz
admittance matrices (conductances and transcapacitances in behavioural sources) stopped on
'timestep too small' at tt, so the linear devices above use plain capacitors.

A ladder from the model's assumptions to the transistors (IIP3 in dBm):

| M1 | M2 | ESD, vg1, vddc, vg2 | tt | ss_hot |
|---|---|---|---|---|
| gm1, gm2, gm3 in vgs, linear capacitances | linear | linear, held | +5.48 | not run |
| DC current in vgs (fifth order), linear gds | linear | transistors | +5.17 | +3.82 |
| DC current in vgs and vds | linear | transistors | −1.19 | −3.23 |
| DC current in vgs and vds | transistor | transistors | −3.80 | −5.05 |
| transistor | transistor | transistors | −4.29 | −5.47 |

The model gives +3.54 dBm at tt and +2.64 dBm at ss_hot on the schematic.

At device level, M1 alone with its gate driven by two ideal 7.3 mV tones and its drain and source
held gives an IM3 drain current of 1.57e-8 A against 1.60e-8 A from (3/4) gm3 a^3, so the DC
series holds for M1 at 5.8 GHz. M1's terminal voltages from the unchanged IP, replayed on M1
alone, give its in-circuit IM3 current (1.52e-7 A). With the drain held at its bias the same
replay gives 5.0e-8 A, and M1's DC series in vgs and vds applied to the in-circuit waveforms
gives the replay's open-loop IM3 current within 1% (1.14e-7 A). M2's replay gives 2.6e-7 A of its
own open-loop IM3 current, mostly from the vds2 terms and their cross terms with vgs2.

## Fix

The model now carries the three items below, and reads 0.45 to 1.1 dB above the transistors on
the extracted core (`signoff sim signoff/matchguard.toml model`, 2026-12-22):

1. M1's drain current as a power series in vgs and vds to third order, fitted to fifth order
   over a 21 x 21 DC grid of ±50 mV about its in-place bias (source held), with vds taken from
   node x in the mixing.
2. The same for M2 in its drain (±100 mV) and source (±50 mV) voltages with its gate held, its
   current injected between d and x. Its own IM3 current reaches the output only through the
   other paths at x (M1's output conductance and the capacitance there).
3. The gate row's conductance grows as f² from its value at 5.8 GHz, with the source row
   keeping the current balance.

The mixing is a third-order Volterra calculation on the model's nodal network: the tones'
first-order voltages, the quadratic terms' currents at f1 - f2 and 2 f1 (and their mirror) solved
for the second-order voltages, then the cubic terms and the quadratic terms' first- by
second-order products at both IM3 products, whose mean power sets IIP3.

| corner | netlist | transistors (dBm) | first model (dBm) | model (dBm) |
|---|---|---|---|---|
| tt | extracted | −3.96 | +4.20 | −3.36 |
| ss_hot | extracted | −4.80 | +3.64 | −4.35 |
| ff_cold | extracted | −3.03 | +4.36 | −1.92 |
| tt | schematic | −4.29 | +3.54 | −2.79 |
| ss_hot | schematic | −5.47 | +2.64 | −4.31 |
| ff_cold | schematic | −3.13 | +4.22 | −1.02 |

The model's figures at ss_cold and ff_hot on the extracted core are −3.98 and −2.53 dBm; the
two-tone bench was not run there. By the experiments above, what remains of the gap is M1's gate charge against vgs, which
no DC sweep sees, and the swing at x that the model's network gives 1.3 dB low (above). NF and S21
did not move with the change (2.52 dB and 17.17 dB at tt); the largest S11 moved by 0.003 dB.
The iip3 row is a stretch row and is printed only.
