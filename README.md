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
written by `python3 tools/results.py` (`make results`), which prints it to the terminal. The RF
rows take vss as the ground of the 50 ohm ports with no inductance between them; inductance in
series with vss adds to LS, and K falls below 1 with far less of it than one bond wire has. The
powered rows (esd_powered_*, esd4kv_powered_*, hbm_powered_*, hbm4kv_powered_*, supply_edge_* and
hot_plug_release) run with iref from a pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather
than the operating 200 uA; at 200 uA esd_powered_ps exceeds 4.0 V at ss_cold and ss_hot and
supply_edge_vdd falls below 1.0 V at ss_hot (doc/datasheet.rst, ESD).

| row | limit | extracted, tt | extracted, worst | schematic, tt | schematic, worst |
|---|---|---|---|---|---|
| s21 | >= 11 dB | 14.51 | 13.68 (ss_hot) | 16.15 | 14.78 (ff_hot) |
| nf | <= 4.3 dB | 2.6 | 3.165 (ss_hot) | 2.015 | 2.539 (ss_hot) |
| s11 | <= -9 dB | -24.19 | -18.79 (ff_cold) | -5.733 | -5.29 (ff_hot) |
| supply_rejection | >= 25 dB | 37.17 | 36.76 (ff_hot) | 40.34 | 39.9 (ff_hot) |
| k | >= 1 | 1.685 | 1.67 (ff_cold) | 2.104 | 2.104 (tt) |
| delta | <= 1 | 0.9859 | 0.987 (ss_hot) | 0.9856 | 0.9868 (ss_hot) |
| esd_pd | <= 4.0 V | 2.164 | 2.217 (ss_cold) | 2.001 | 2.052 (ss_cold) |
| esd_ps | <= 4.0 V | 3.434 | 3.584 (ss_hot) | 3.246 | 3.396 (ss_hot) |
| esd_nd | <= 4.0 V | 2.364 | 2.419 (ss_cold) | 2.2 | 2.253 (ss_cold) |
| esd_ns | <= 4.0 V | 2.37 | 2.425 (ss_cold) | 2.202 | 2.254 (ss_cold) |
| clamp_leakage | <= 10 uA | 1.655 | 8.313 (ff_cold temp=85 vdd=1.32) | 1.658 | 8.335 (ff_cold temp=85 vdd=1.32) |
| clamp_ramp | <= 1 mA | 0.0132 | 0.04785 (ff_hot) | 0.01151 | 0.02968 (ff_hot) |
| power | <= 15 mW | 7.299 | 7.299 (tt) | 7.478 | 7.478 (tt) |
| startup | <= 2 us | 1.343 | 1.524 (ss_cold) | 1.339 | 1.518 (ss_cold) |
| function_tt | >= 11 dB | 14.34 | 14.34 (tt) | 16.24 | 16.24 (tt) |
| function | >= 11 dB | 14.34 | 13.53 (ss_hot) | 16.24 | 14.94 (ff_hot) |
| nf_mismatch | <= 4.3 dB | 2.546 to 2.647 (20 seeds) |  | not run |  |
| s21_mismatch | >= 11 dB | 14.25 to 14.82 (20 seeds) |  | not run |  |
| model_nf | <= 0.4 dB | 0.0426 | 0.0518 (ff_hot) | not run |  |
| iip3 | >= -10 dBm (stretch) | -1.415 | -1.995 (ss_hot) | not run |  |
| s11_model | <= -12 dB (stretch) | -18.63 | -16.4 (ff_cold) | not run |  |
| bias_loop_overshoot | <= 10 % | 1.021e-08 | 3.317e-08 (ss_cold) | 7.423e-09 | 1.097e-08 (ff_cold) |
| esd_dpantenna | <= 4.0 V (stretch) | 537.7 | 537.7 (tt) | 537.7 | 537.7 (tt) |
| esd_dantenna | <= 4.0 V (stretch) | 1407 | 1407 (ss_cold) | 1407 | 1407 (ss_cold) |
| mirror_ratio | >= 0.97 and <= 1.03 | 0.9809 to 0.9864 | 0.974 to 1.001 | 1.006 to 1.011 | 0.9996 to 1.025 |
| mirror_sigma | <= 0.05 | 0.04335 (sigma/mean, 20 seeds) |  | not run |  |
| s11_lg_tolerance | <= -9 dB | -10.65 to -10.57 | -9.501 (ff_cold lgscale=1.15) | -8.443 to -4.013 | -3.679 (ff_hot lgscale=0.85) |
| nf_gap | <= 0.35 dB | 0.6574 | 0.6574 (tt) | 0.686 | 0.686 (tt) |
| hbm_rail | <= 2.0 V | 1.894 | 2.164 (ff_cold) | 1.472 | 1.762 (ss_cold) |
| hbm_clamp_devices | <= 4.0 V | 1.894 | 2.164 (ff_cold) | 1.472 | 1.762 (ss_cold) |
| hbm_powered_rail | <= 2.0 V | 1.792 to 1.905 | 1.984 (ff_cold rsup=5) | 1.78 to 1.885 | 1.968 (ff_cold rsup=5) |
| hbm_powered_clamp_devices | <= 4.0 V | 1.868 to 1.905 | 1.984 (ff_cold rsup=5) | 1.881 to 1.888 | 1.968 (ff_cold rsup=5) |
| hbm_powered_vgs | <= 4.0 V | 3.543 to 3.568 | 3.797 (ss_cold rsup=1) | 3.426 to 3.5 | 3.712 (ss_cold rsup=1) |
| hbm_powered_release | <= 1 uA | 0.005771 to 0.04455 | 0.735 (ss_cold rsup=20) | 0.02008 to 0.0585 | 0.7321 (ss_cold rsup=20) |
| supply_edge_on_time | <= 1 us | 0.5009 to 0.6172 | 0.7457 (ss_hot rsup=20 trise=10n) | 0.4641 to 0.5638 | 0.6918 (ss_cold rsup=20 trise=10n) |
| supply_edge_vdd | >= 1.0 V | 1.134 to 1.2 | 1.01 (ss_hot rsup=20 trise=100n) | 1.137 to 1.2 | 1.018 (ss_cold rsup=20 trise=10n) |
| hot_plug_release | <= 1 uA | 2.046e-05 to 0.0004585 | 0.0004585 (tt rsup=0 trise=10n) | 2.98e-05 to 0.0001058 | 0.0007351 (ss_hot rsup=0 trise=10n) |
| esd_powered_pd | <= 4.0 V | 3.783 | 3.836 (ss_cold) | 3.616 | 3.668 (ss_cold) |
| esd_powered_ps | <= 4.0 V | 3.785 | 3.987 (ss_cold) | 3.602 | 3.804 (ss_cold) |
| esd_powered_nd | <= 4.0 V | 1.758 | 1.765 (ss_cold) | 1.593 | 1.597 (ss_cold) |
| esd_powered_ns | <= 4.0 V | 1.76 | 1.767 (ss_cold) | 1.592 | 1.597 (ss_cold) |
| esd4kv_pd | <= 4.0 V | 3.46 | 3.514 (ss_cold ipk=2.67) | 3.114 | 3.165 (ss_cold ipk=2.67) |
| esd4kv_ps | <= 4.0 V | 5.296 | 5.669 (ss_hot ipk=2.67) | 4.896 | 5.271 (ss_hot ipk=2.67) |
| esd4kv_nd | <= 4.0 V | 3.812 | 3.872 (ss_cold ipk=2.67) | 3.465 | 3.52 (ss_cold ipk=2.67) |
| esd4kv_ns | <= 4.0 V | 3.821 | 3.881 (ss_cold ipk=2.67) | 3.467 | 3.522 (ss_cold ipk=2.67) |
| esd4kv_powered_pd | <= 4.0 V | 5.266 | 5.331 (ss_cold ipk=2.67) | 4.919 | 4.981 (ss_cold ipk=2.67) |
| esd4kv_powered_ps | <= 4.0 V | 5.549 | 5.89 (ss_hot ipk=2.67) | 5.167 | 5.511 (ss_hot ipk=2.67) |
| esd4kv_powered_nd | <= 4.0 V | 3.237 | 3.243 (ss_hot ipk=2.67) | 2.887 | 2.89 (ss_hot ipk=2.67) |
| esd4kv_powered_ns | <= 4.0 V | 3.242 | 3.248 (ss_hot ipk=2.67) | 2.888 | 2.891 (ss_hot ipk=2.67) |
| hbm4kv_rail | <= 2.0 V | 2.06 | 2.674 (ff_cold hbm=4k) | 1.747 | 2.117 (ss_hot hbm=4k) |
| hbm4kv_vgs | <= 4.0 V | 4.904 | 5.255 (ss_hot hbm=4k) | 4.555 | 4.905 (ss_hot hbm=4k) |
| hbm4kv_powered_rail | <= 2.0 V | 1.89 to 1.951 | 2.179 (ss_hot hbm=4k rsup=20) | not run |  |
| hbm4kv_powered_vgs | <= 4.0 V | 4.919 to 5.066 | 5.431 (ss_hot hbm=4k rsup=20) | not run |  |
| esd_tone_current | <= 10 uA | 1.198 | 1.474 (ss_cold) | 0.2783 | 5.478 (ss_hot) |
| esd_pad_leakage | <= 1 uA | 4.354e-06 | 4.355e-06 (ff_cold temp=85 vdd=1.32) | 1.709e-06 | 1.71e-06 (ff_cold temp=85 vdd=1.32) |
| nf_tt | <= 2.3 dB | 2.6 | 2.6 (tt) | 2.015 | 2.015 (tt) |
| hbm_repeat_rail | <= 2.0 V | 2.603 | 2.764 (ff_cold) | 2.191 | 2.606 (ss_cold) |
| off_current | <= 15 uA | 1.816 | 9.095 (ff_cold temp=85 vdd=1.32) | 1.819 | 9.171 (ff_cold temp=85 vdd=1.32) |
| wake_time | <= 2 us | 0.62 to 1.316 | 1.516 (ss_cold tref=0) | 0.614 to 1.312 | 1.512 (ss_cold tref=0) |

The project is judged by `signoff`, the sign-off tool that comes with the machine. The last line
of each `signoff run` is its verdict:

| last line | meaning |
|---|---|
| SIGNOFF PASS | every check passed, or had nothing to judge and says why; only this is signed off |
| SIGNOFF OPEN | everything that failed stands in `signoff/pending`, so pending rows remain (exit 0) |
| SIGNOFF PARTIAL | `--only` or `--early` left checks out (exit 0) |
| SIGNOFF FAIL | a check failed that `signoff/pending` does not hold (exit 1) |
| SIGNOFF ERROR | the configuration can't be read (exit 2) |

`make check` runs four configurations, with these verdicts on 2026-12-23:

| configuration | what | verdict |
|---|---|---|
| signoff/core.toml | the drawn core alone: DRC, LVS, extraction, core_esd_ps, two layout faults | SIGNOFF PASS |
| signoff/crossings.toml | the cases that failed at a crossing corner: the unpowered HBM discharge at ss_bcs_cold and ss_bcs_hot, and the powered discharges at ss_cold_hv | SIGNOFF OPEN |
| signoff/matchguard.toml | every locked row and the project's own rows (the 2.67 A and 4 kV rows among them), the two circuit faults (the clamp's detector, Cg2 on M2's source), the narrow D_B bar and the band-grid fault | SIGNOFF OPEN |
| signoff/pnpn.toml | the PNPN of npn13G2 and pnpMPA drawn alone (layout/pnpn.py), put through the kit's LVS | SIGNOFF OPEN |

`signoff/matchguard.toml`, `signoff/crossings.toml` and `signoff/pnpn.toml` are not signed off. Each item of
`signoff/pending`, which CI prints, carries its reason:

- the project's rows nf_gap (NF within 0.35 dB of NFmin at tt) and nf_tt (NF at most 2.3 dB at
  tt), unmet at 0.657 and 2.600 dB after three recorded attempts each: the third D_B put about
  100 fF more on the pad (doc/notes/match-centring.md, doc/notes/esd-4kv-network.md);
- the positive 2.67 A rows (esd4kv_ps, esd4kv_powered_ps and _pd, hbm4kv_vgs and its powered
  row) and the 4 kV rail rows, unmet because D_T and the clamp in series drop 5.1 to 5.9 V at
  2.67 A and no direct path on the kit's cards fits the pad's admittance budget
  (doc/notes/esd-4kv-candidates.md);
- the PNPN's LVS, extraction and rows: the kit's LVS shorts its p node to the substrate, so the
  direct SCR path is out of reach and not built (doc/notes/pnpn-lvs.md);
- the input-stage work's aims for NF (2.2 dB at tt, 2.7 dB at worst) and S21 (16.5 and 15.5 dB),
  which no row holds: 2.60 and 3.17 dB, 14.51 and 13.68 dB;
- two block budgets that no row holds (the pad net's capacitance and abs(v(vdd)/v(d)));
- M1's fingers four to an instance in the extraction that the mismatch rows run on, which
  overstates the mirror's spread by about 5% against one instance a finger;
- the unpowered HBM rows hbm_rail (2.16 V at ff_cold) and hbm_repeat_rail (2.76 V), which the
  clamp's shorter hold for a powered rail (design review L3, L4) left unmet after recorded
  attempts (doc/notes/clamp-powered-hold.md), and five crossing cases of the same hold;
- one listed test miss (a strict xfail).

The drawn core alone has zero DRC errors in the kit's KLayout deck, an LVS match against
`circuit/core.sp`, its extraction, and the locked row `core_esd_ps` (the core with its coils and
no decap) at every corner, and both layout faults are caught. Every finding of the design reviews, with the test or run that covers
it, is in doc/design_review.rst.

| drawn core | value |
|---|---|
| cell | 273.2 x 311.6 um (85,117 um², signoff's area figure); the third D_B and the wider pad bar added 39 um below and 4 um to the left |
| ESD path resistance (pad, D_T, vdd strap, clamp, vss return) | 183 mohm from the geometry (`python3 layout/core.py --resistance`; budget 150 mohm); the pad now joins its bar between D_B and D_T |
| D_B path (pad to the three D_B, extracted) | 0.114 ohm |
| pad net capacitance (extracted) | 250 fF of wiring on about 415 fF of diode junction |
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
| vss | ground, and the ground of the 50 ohm ports in every RF figure (doc/datasheet.rst, Pins) |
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
| `make layout` | build/gds/core.gds and its two resistance views, core_straps.gds and core_input.gds, and build/gds/pnpn.gds |
| `make extract` | build/extract/core.spice (kpex on one thread, about 3.5 minutes) |
| `make schematic` | every bench on the core's schematic at every corner |
| `make results` | the results table above, from the last sign-off run and `make schematic` |
| `make linearity` | two-tone IIP3 and P1dB on the transistors at tt, extracted and schematic (doc/notes/linearity.md) |
| `make crossings` | each block's shortest bench at the six crossing corners (doc/notes/crossings.md) |
| `make candidates` | the 4 kV ESD candidates on the kit's cards at every corner and their table (doc/notes/esd-4kv-candidates.md); exits 1 while any point aborts |
| `make m1-compare` | kpex's wiring capacitance of M1 against Magic's (doc/notes/core-extraction.md) |
| `make datasheet` | a fresh `signoff run`, the Touchstone files and the layout picture, then the datasheet's tables and PNGs |
| `make touchstone` | build/touchstone/matchguard_CORNER.s2p, the extracted IP with its noise parameters |
| `make sizing` | device tables and the first-cut sizes of the core (sizing/size.py) |
| `python3 sizing/match.py` | the input network (LG, LS, LD, Cout, Cdc, RB) (or those that `--free` names) searched on the extraction for S11 with LG at ±15%, NF and S21 together (doc/notes/match-search.md) |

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
| layout/ | core.py (the gdstk layout of core: the ESD column, the clamp and its driver, the ports; or M1 alone with --m1), input_stage.py (M1, M2, the replica bias and their capacitors), draw.py (drawing primitives, the kit's device cells and the transistor routines), kit_cells.py and kit_gds.py (the kit's PCells), pnpn.py (the PNPN drawn alone for the kit's LVS), extract.py and pexmerge.py (the extraction), m1_compare.py with m1.sp and m1.toml (kpex against Magic on M1) |
| benches/ | plain ngspice decks, one a bench; benches/parts/ holds the bond wire |
| matchguard/ | the RF measurements (numpy, scipy): Touchstone reader and writer, K and abs(delta), NF, rejection, settle time, IIP3 and P1dB from transients (linearity.py), and the benches' post step; the model (model.py), its block simulations (characterise.py) and netlist reader (netlist.py) |
| tests/ | pytest against scikit-rf on known two-ports, the extraction's merge and its output, ngspice cases in tests/cases/, the planted faults in tests/faults/ |
| sizing/ | device tables and the sizing scripts |
| signoff/ | the configurations, the locked limits (copies) and the pending list |
| crossings/ | the six crossing corners for `make crossings` (outside CI) |
| linearity/ | the configuration of `make linearity` (outside CI): the two-tone and compression benches at the five corners |
| esd4kv/ | the configurations of `make candidates` and of the PNPN's trigger-cut bench (outside CI); their decks are in benches/candidates/ |
| tools/ | the tables of `make sim`, `make crossings` and `make results`, the datasheet's generator and the Touchstone files |
| doc/ | the datasheet (datasheet.rst), the design review table (design_review.rst), design notes and failures met (notes/), pictures (img/) and the layout picture's generator (plots/) |
