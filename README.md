# matchguard

matchguard is a 5.8 GHz low-noise amplifier hard IP for a WLAN receiver on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C): an inductively degenerated cascode whose input
ESD network is part of its input match. The pad's diode pair (the kit's diodevdd_4kv and
diodevss_4kv) and the RC-triggered power clamp are counted in the input network from the first
sizing step, and their capacitance is absorbed by LG, LS and the DC block rather than retuned
around afterwards (ESD co-design). The DC block and the bias resistor also divide an ESD step
before it reaches M1's gate, and a 21 kohm rppd from g to vss holds the pad at 0 V through LG. A
replica-mirror bias sets the core current from a reference current, and a damped decoupling bank
with a filtered core rail keeps the shared supply off the output. M1 and M2 are drawn with their
gates contacted at both ends of every finger, and the extracted netlist carries the resistance of
their gate, source and drain wiring. The coils are lumped models with a Q of 10, outside the
drawn core; the amplifier has no trim.

```
 supply ──bond wire 1 nH──┬─ vdd (pad rail) ──────┬─────────┬──────────[decap: damped bank]
                          │                      │         │          │ rail filter (rppd)
                      D_T │                 [clamp]        │          vddc (core rail) ── [bias] ── LD ──┐
 rfin (pad) ──┬───────────┘                      │         │                   iref vg1 vg2            │ d
              │   D_B (to vss)                   │         │                          │   │   M2 drain ┘
              └── LG ── g ─[Cdc]─┬─ M1 gate ─ RB ─ vg1     │   M2 gate ─ vg2          │   │      │
               (coil)  │         │  M1 source s ── LS (coil) ── vss                   d ─[Cout]─ rfout
                       └─ Rpd ── vss
```

## Results

The core (ESD pair, cascode, bias and clamp) is drawn (`layout/core.py`, `layout/input_stage.py`),
and every row below is simulated with the core as its own extraction (`make extract`: kpex
capacitance of the whole cell, and kpex resistance of the ESD path, the supply straps and every
net of M1 and M2), the decap as a schematic and the coils as Q = 10 models. The mismatch rows
run on the same netlist, with the replica's fingers one instance each and M1's four to an
instance (doc/notes/core-extraction.md). The "extracted" columns come from `signoff run
signoff/matchguard.toml` on 2026-12-23 (20 mismatch seeds on the mismatch rows); signoff's own
table calls these rows "met on the schematic" because the decap is not drawn. The "schematic"
columns come from `make schematic` (`signoff sim ... --schematic`, the core's schematic with no
wire loads inside it) on the same day. The input network is solved on the extraction, so the
schematic's S11 and S21 are off centre and say little. The worst corner is taken over tt, ss_hot, ss_cold, ff_cold and ff_hot. The table is
written by `python3 tools/results.py` (`make results`), which prints it to the terminal.

| row | limit | extracted, tt | extracted, worst | schematic, tt | schematic, worst |
|---|---|---|---|---|---|
| s21 | >= 11 dB | 14.58 | 13.74 (ss_hot) | 16.85 | 15.54 (ff_hot) |
| nf | <= 4.3 dB | 2.404 | 2.935 (ss_hot) | 1.871 | 2.354 (ss_hot) |
| s11 | <= -9 dB | -17.21 | -13.65 (ff_cold) | -5.859 | -5.363 (ff_hot) |
| supply_rejection | >= 25 dB | 37.24 | 36.84 (ff_hot) | 40.34 | 39.9 (ff_hot) |
| k | >= 1 | 1.588 | 1.571 (ff_cold) | 1.958 | 1.958 (tt) |
| delta | <= 1 | 0.9859 | 0.987 (ss_hot) | 0.9856 | 0.9868 (ss_hot) |
| esd_pd | <= 4.0 V | 2.142 | 2.195 (ss_cold) | 2.001 | 2.053 (ss_cold) |
| esd_ps | <= 4.0 V | 3.411 | 3.561 (ss_hot) | 3.246 | 3.396 (ss_hot) |
| esd_nd | <= 4.0 V | 3.246 | 3.305 (ss_cold) | 2.803 | 2.856 (ss_cold) |
| esd_ns | <= 4.0 V | 3.252 | 3.31 (ss_cold) | 2.805 | 2.858 (ss_cold) |
| clamp_leakage | <= 10 uA | 1.655 | 8.313 (ff_cold temp=85 vdd=1.32) | 1.658 | 8.335 (ff_cold temp=85 vdd=1.32) |
| clamp_ramp | <= 1 mA | 0.01313 | 0.04775 (ff_hot) | 0.01146 | 0.0296 (ff_hot) |
| power | <= 15 mW | 7.333 | 7.333 (tt) | 7.514 | 7.514 (tt) |
| startup | <= 2 us | 1.343 | 1.524 (ss_cold) | 1.34 | 1.518 (ss_cold) |
| function_tt | >= 11 dB | 14.41 | 14.41 (tt) | 16.91 | 16.91 (tt) |
| function | >= 11 dB | 14.41 | 13.59 (ss_hot) | 16.91 | 15.67 (ff_hot) |
| nf_mismatch | <= 4.3 dB | 2.37 to 2.457 (20 seeds) |  | not run |  |
| s21_mismatch | >= 11 dB | 14.29 to 14.78 (20 seeds) |  | not run |  |
| model_nf | <= 0.4 dB | 0.0415 | 0.0508 (ff_hot) | not run |  |
| iip3 | >= -10 dBm (stretch) | -1.511 | -2.16 (ss_hot) | not run |  |
| s11_model | <= -12 dB (stretch) | -15.17 | -12.78 (ff_cold) | not run |  |
| bias_loop_overshoot | <= 10 % | 5.962e-09 | 1.37e-08 (ff_cold) | 5.816e-09 | 1.473e-08 (ss_cold) |
| esd_dpantenna | <= 4.0 V (stretch) | 537.7 | 537.7 (tt) | 537.7 | 537.7 (tt) |
| esd_dantenna | <= 4.0 V (stretch) | 1407 | 1407 (ss_cold) | 1407 | 1407 (ss_cold) |
| mirror_ratio | >= 0.97 and <= 1.03 | 0.9856 to 0.9912 | 0.979 to 1.005 | 1.011 to 1.017 | 1.005 to 1.03 |
| mirror_sigma | <= 0.05 | 0.04294 (sigma/mean, 20 seeds) |  | not run |  |
| s11_lg_tolerance | <= -9 dB | -11.16 to -10.34 | -9.473 (ff_cold lgscale=1.15) | -8.385 to -4.134 | -3.767 (ff_hot lgscale=0.85) |
| nf_gap | <= 0.35 dB | 0.4547 | 0.4547 (tt) | 0.5465 | 0.5465 (tt) |
| hbm_rail | <= 2.0 V | 1.893 | 2.18 (ff_cold) | 1.471 | 1.76 (ss_cold) |
| hbm_clamp_devices | <= 4.0 V | 1.893 | 2.18 (ff_cold) | 1.471 | 1.76 (ss_cold) |
| hbm_powered_rail | <= 2.0 V | 1.791 to 1.905 | 1.984 (ff_cold rsup=5) | 1.78 to 1.885 | 1.968 (ff_cold rsup=5) |
| hbm_powered_clamp_devices | <= 4.0 V | 1.868 to 1.905 | 1.984 (ff_cold rsup=5) | 1.881 to 1.888 | 1.968 (ff_cold rsup=5) |
| hbm_powered_vgs | <= 4.0 V | 3.525 to 3.563 | 3.79 (ss_cold rsup=1) | 3.428 to 3.502 | 3.715 (ss_cold rsup=1) |
| hbm_powered_release | <= 1 uA | 0.01463 to 0.05396 | 0.7281 (ss_cold rsup=20) | 0.02565 to 0.0641 | 0.7291 (ss_cold rsup=20) |
| supply_edge_on_time | <= 1 us | 0.501 to 0.6167 | 0.7448 (ss_hot rsup=20 trise=10n) | 0.4642 to 0.5647 | 0.6919 (ss_cold rsup=20 trise=10n) |
| supply_edge_vdd | >= 1.0 V | 1.134 to 1.2 | 1.01 (ss_hot rsup=20 trise=100n) | 1.137 to 1.2 | 1.018 (ss_cold rsup=20 trise=10n) |
| hot_plug_release | <= 1 uA | 0.0001795 to 0.0007155 | 0.0007155 (tt rsup=0 trise=10n) | 0.0001296 to 0.0004356 | 0.0008368 (ss_hot rsup=0 trise=10n) |
| esd_powered_pd | <= 4.0 V | 3.762 | 3.814 (ss_cold) | 3.618 | 3.669 (ss_cold) |
| esd_powered_ps | <= 4.0 V | 3.764 | 3.966 (ss_cold) | 3.604 | 3.806 (ss_cold) |
| esd_powered_nd | <= 4.0 V | 2.662 | 2.667 (ss_cold) | 2.212 | 2.214 (ss_cold) |
| esd_powered_ns | <= 4.0 V | 2.664 | 2.67 (ss_cold) | 2.212 | 2.215 (ss_cold) |
| hbm_repeat_rail | <= 2.0 V | 2.602 | 2.775 (ff_cold) | not run |  |
| off_current | <= 15 uA | 1.816 | 9.095 (ff_cold temp=85 vdd=1.32) | 1.819 | 9.171 (ff_cold temp=85 vdd=1.32) |
| wake_time | <= 2 us | 0.62 to 1.316 | 1.518 (ss_cold tref=0) | 0.614 to 1.312 | 1.512 (ss_cold tref=0) |

The project is judged by `signoff`, the sign-off tool that comes with the machine. The last line
of each `signoff run` is its verdict:

| last line | meaning |
|---|---|
| SIGNOFF PASS | every check passed, or had nothing to judge and says why; only this is signed off |
| SIGNOFF OPEN | everything that failed stands in `signoff/pending`, so pending rows remain (exit 0) |
| SIGNOFF PARTIAL | `--only` or `--early` left checks out (exit 0) |
| SIGNOFF FAIL | a check failed that `signoff/pending` does not hold (exit 1) |
| SIGNOFF ERROR | the configuration can't be read (exit 2) |

`make check` runs three configurations, with these verdicts on 2026-12-23:

| configuration | what | verdict |
|---|---|---|
| signoff/core.toml | the drawn core alone: DRC, LVS, extraction, core_esd_ps, two layout faults | SIGNOFF PASS |
| signoff/crossings.toml | the cases that failed at a crossing corner: the unpowered HBM discharge at ss_bcs_cold and ss_bcs_hot, and the powered discharges at ss_cold_hv | SIGNOFF OPEN |
| signoff/matchguard.toml | every locked row and the project's own rows, the two circuit faults (the clamp's detector, Cg2 on M2's source) and the band-grid fault | SIGNOFF OPEN |

`signoff/matchguard.toml` and `signoff/crossings.toml` are not signed off. Each item of
`signoff/pending`, which CI prints, carries its reason:

- the project's row nf_gap (NF within 0.35 dB of NFmin at tt), unmet at 0.455 dB after three
  recorded attempts (doc/notes/match-centring.md);
- the input-stage work's aims for NF (2.2 dB at tt, 2.7 dB at worst) and S21 (16.5 and 15.5 dB),
  which no row holds: 2.40 and 2.93 dB, 14.58 and 13.75 dB;
- two block budgets that no row holds (the pad net's capacitance and abs(v(vdd)/v(d)));
- M1's fingers four to an instance in the extraction that the mismatch rows run on, which
  overstates the mirror's spread by about 5% against one instance a finger;
- the unpowered HBM rows hbm_rail (2.18 V at ff_cold) and hbm_repeat_rail (2.78 V), which the
  clamp's shorter hold for a powered rail (design review L3, L4) left unmet after recorded
  attempts (doc/notes/clamp-powered-hold.md), and five crossing cases of the same hold;
- one listed test miss (a strict xfail);
- one part not built: the specification's later work, the direct SCR path.

The drawn core alone has zero DRC errors in the kit's KLayout deck, an LVS match against
`circuit/core.sp`, its extraction, and the locked row `core_esd_ps` (the core with its coils and
no decap) at every corner, and both layout faults are caught. Every finding of the design reviews, with the test or run that covers
it, is in doc/design_review.rst.

| drawn core | value |
|---|---|
| cell | 269.2 x 272.5 um (73,358 um², signoff's area figure) |
| ESD path resistance (pad, D_T, vdd strap, clamp, vss return) | 139 mohm from the geometry (`python3 layout/core.py --resistance`; budget 150 mohm) |
| pad net capacitance (extracted) | 216 fF of wiring on about 347 fF of diode junction |
| M1's gate, g1 to its 120 gates (extracted) | 0.73 ohm, power-equivalent (0.63 ohm to the gates tied together); 0.36 ohm by hand |
| M1's source, s to its sources (extracted) | 0.42 ohm |
| M2's drain, d to its drains; M2's gate, vg2 to its gates (extracted) | 0.79 ohm; 2.75 ohm |
| g1's wiring capacitance (extracted) | 104 fF |

![the drawn core](doc/img/core_layout.png)

The layout picture is drawn from build/gds/core.gds by `$PYTHON_EXE doc/plots/layout_png.py`.

The datasheet, doc/datasheet.rst, holds every row with its status and source, the ESD ratings,
the noise parameters and the main curves at the five corners. Its tables and PNGs are written by
`tools/datasheet.py` from a fresh sign-off run (`make datasheet`). `make touchstone` writes a
Touchstone file of the extracted IP at each corner with its noise parameters (Fmin, Rn and the
optimum source reflection, referred to 290 K) for system designers; it is not committed.

Linearity is measured on the transistors outside CI (`make linearity`, 2026-12-22). On the
present extracted core the input P1dB at tt is −13.9 dBm. The two-tone bench could not give a
transistor IIP3 on this core: its IM3 products at −38 dBm a tone lie within 20 dB of the run's
numerical floor, and its post refuses such a figure. The model reads −1.51 dBm. On the core
before its input stage was redrawn the transistors gave −3.96 dBm and the model −3.36 dBm, and
the model read 0.45 to 1.1 dB above the transistors at tt, ss_hot and ff_cold
(doc/notes/linearity.md, doc/notes/model-iip3.md).

## Ports

The top is the subcircuit `matchguard` in circuit/matchguard.sp.

| port | what |
|---|---|
| rfin | RF input pad, 50 ohm, with the ESD diode pair on it; held at 0 V DC by Rpd through LG |
| rfout | RF output into 50 ohm, through Cout, with no DC on it |
| vdd | supply, 1.08 to 1.32 V; the benches feed it through a 1 nH bond wire |
| vss | ground |
| iref | reference current into the IP, 200 uA; M1 carries 30 times it. The IP has no enable pin: leaving iref open (1 Gohm or more to vss) with vdd on powers it down, and restoring the current wakes it within 2 us (doc/datasheet.rst, Power-down). The off current at 85 C and 1.32 V is 0.18 to 9.1 uA against 15 uA on the extracted core, the clamp's leakage included (signoff run, 2026-12-23; doc/notes/powerdown.md) |
| lg, lgscale | parameters: LG (1.785 nH) and the factor that moves it over its tolerance (1) |

## Set-up and commands

On a fresh machine two commands do the whole set-up. `make sim` runs every bench at tt on the
extracted core and prints each figure beside its limit, and `make check` runs the tests and then
`signoff run` on every configuration in signoff/. Each makes the Python environments it needs
where they are missing: `.venv` from requirements.txt (numpy, scipy, scikit-rf, pytest,
matplotlib with pillow, gdstk, docutils) with `python3`, and `.venv-pex` from requirements-pex.txt (klayout-pex, which
runs on Python 3.12 only) with Python 3.12.1 from the machine's pyenv (`PY312=PATH` names
another). ngspice 45, KLayout's Python module (`$PYTHON_EXE`), the IHP SG13G2 kit under PDK_ROOT
and `signoff` come with the machine. `.ci/run` installs make, ngspice and Python's venv with apt
where they are missing, makes both environments, prints signoff/pending and runs `make check`.

| command | what |
|---|---|
| `make check` | layout, extraction, pytest, then `signoff run` on every configuration in signoff/ |
| `make sim` | every bench at tt on the extracted core, three side by side (`JOBS=N`), then each row's value, limit and margin; fails on a miss that signoff/pending does not list or a missing value |
| `make test` | layout, extraction and pytest |
| `make layout` | build/gds/core.gds and its two resistance views, core_straps.gds and core_input.gds |
| `make extract` | build/extract/core.spice (kpex on one thread, about 3.5 minutes) |
| `make schematic` | every bench on the core's schematic at every corner |
| `make results` | the results table above, from the last sign-off run and `make schematic` |
| `make linearity` | two-tone IIP3 and P1dB on the transistors at tt, extracted and schematic (doc/notes/linearity.md) |
| `make crossings` | each block's shortest bench at the six crossing corners (doc/notes/crossings.md) |
| `make m1-compare` | kpex's wiring capacitance of M1 against Magic's (doc/notes/core-extraction.md) |
| `make datasheet` | a fresh `signoff run`, the Touchstone files and the layout picture, then the datasheet's tables and PNGs |
| `make touchstone` | build/touchstone/matchguard_CORNER.s2p, the extracted IP with its noise parameters |
| `make sizing` | device tables and the first-cut sizes of the core (sizing/size.py) |
| `python3 sizing/match.py` | the input network (LG, LS, LD, Cout, Cdc, RB) searched on the extraction for S11 with LG at ±15%, NF and S21 together (doc/notes/match-search.md) |

`make` alone lists the commands.

## The co-design (sizing/)

`sizing/nmos_sweep.sp` sweeps sg13_lv_nmos (rfmode = 0) for gm/ID and fT tables. `sizing/size.py`
counts the pad capacitance Cp of the ESD pair in the source the core must match
(R' = Rs/(1 + (w Cp Rs)^2), X' = w Cp Rs R'), sweeps M1's width at the budgeted current for the
least predicted noise (Shaeffer and Lee's power-constrained match, with the Q = 10 coils' loss),
solves LS, LG and Cdc, and prints each value with its reason and the predicted NF, S21, the gate
divider k and RB (Cdc + Cgs). `sizing/refine.py` tunes the sizes on whole-circuit ngspice runs.
The netlist copies the values by hand (doc/notes/core-sizing.md).

## Files

| path | what |
|---|---|
| circuit/ | one subcircuit a file: esd_pair, cascode, bias, clamp (the drawn core's leaves), core, decap, coil, and the top matchguard |
| layout/ | core.py (the gdstk layout of core: the ESD column, the clamp and its driver, the ports; or M1 alone with --m1), input_stage.py (M1, M2, the replica bias and their capacitors), draw.py (drawing primitives, the kit's device cells and the transistor routines), kit_cells.py (the kit's PCells), extract.py and pexmerge.py (the extraction), m1_compare.py with m1.sp and m1.toml (kpex against Magic on M1) |
| benches/ | plain ngspice decks, one a bench; benches/parts/ holds the bond wire |
| matchguard/ | the RF measurements (numpy, scipy): Touchstone reader and writer, K and abs(delta), NF, rejection, settle time, IIP3 and P1dB from transients (linearity.py), and the benches' post step; the model (model.py), its block simulations (characterise.py) and netlist reader (netlist.py) |
| tests/ | pytest against scikit-rf on known two-ports, the extraction's merge and its output, ngspice cases in tests/cases/, the planted faults in tests/faults/ |
| sizing/ | device tables and the sizing scripts |
| signoff/ | the configurations, the locked limits (copies) and the pending list |
| crossings/ | the six crossing corners for `make crossings` (outside CI) |
| linearity/ | the configuration of `make linearity` (outside CI): the two-tone and compression benches at the five corners |
| tools/ | the tables of `make sim`, `make crossings` and `make results`, the datasheet's generator and the Touchstone files |
| doc/ | the datasheet (datasheet.rst), the design review table (design_review.rst), design notes and failures met (notes/), pictures (img/) and the layout picture's generator (plots/) |
