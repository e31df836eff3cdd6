# matchguard

matchguard is a 5.8 GHz low-noise amplifier hard IP for a WLAN receiver on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C): an inductively degenerated cascode whose input
ESD network is part of its input match. The pad's diode pair (the kit's diodevdd_4kv and
diodevss_4kv) and the RC-triggered power clamp are counted in the input network from the first
sizing step, and their capacitance is absorbed by LG, LS and the DC block rather than retuned
around afterwards (ESD co-design). The DC block and the bias resistor also divide an ESD step
before it reaches M1's gate. A replica-mirror bias sets the core current from a reference current,
and a damped decoupling bank with a filtered core rail keeps the shared supply off the output.
The coils are lumped models with a Q of 10, outside the drawn core; the amplifier has no trim.

```
 supply ──bond wire 1 nH──┬─ vdd (pad rail) ──────┬─────────┬──────────[decap: damped bank]
                          │                      │         │          │ rail filter (rppd)
                      D_T │                 [clamp]        │          vddc (core rail) ── [bias] ── LD ──┐
 rfin (pad) ──┬───────────┘                      │         │                   iref vg1 vg2            │ d
              │   D_B (to vss)                   │         │                          │   │   M2 drain ┘
              └── LG ── g ─[Cdc]─┬─ M1 gate ─ RB ─ vg1     │   M2 gate ─ vg2          │   │      │
               (coil)            │  M1 source s ── LS (coil) ── vss                   d ─[Cout]─ rfout
```

## Results

From `signoff run signoff/matchguard.toml` on 2026-12-22 (the sign-off's own run, 20 mismatch
seeds on the mismatch rows), on the **schematic with estimated wire loads**: no layout is drawn
yet, so no figure here is from an extracted layout. Worst corner over tt, ss_hot, ss_cold,
ff_cold and ff_hot.

| row | limit | tt | worst corner |
|---|---|---|---|
| S21 at 5.8 GHz (sp) | >= 11 dB | 16.35 dB | 15.60 dB (ss_hot) |
| NF at 5.8 GHz (noise) | <= 4.3 dB | 2.01 dB | 2.45 dB (ss_hot) |
| S11, 5.7 to 5.9 GHz (sp) | <= -9 dB | -20.1 dB | -17.6 dB (ss_hot) |
| supply rejection at 5.8 GHz (supply) | >= 25 dB | 39.3 dB | 39.3 dB (tt) |
| K min, 0.1 to 20 GHz (sp) | > 1 | 2.48 | 2.29 (ff_hot) |
| abs(delta) max, 0.1 to 20 GHz (sp) | < 1 | 0.9972 | 0.9973 (ss_hot) |
| peak M1 abs(Vgs), PD / PS / ND / NS (esd_*) | <= 4.0 V | 1.68 / 2.62 / 2.27 / 2.29 V | 1.76 / 2.85 / 2.38 / 2.39 V (ss_cold); from `signoff sim` (rows pending, see below) |
| clamp leakage at 85 C, 1.32 V (leakage) | <= 10 uA | 1.54 uA | 7.01 uA (ff) |
| clamp current in a 1 us ramp (ramp) | <= 1 mA | 0.008 mA | 0.037 mA (ff_hot) |
| power at tt (function) | <= 15 mW | 7.17 mW | |
| start-up, 1% settle (startup) | <= 2 us | 1.03 us | 1.06 us (ss_cold) |
| gain of a -40 dBm tone after power-up (function) | >= 11 dB | 16.19 dB | 15.41 dB (ss_hot) |
| NF, S21 over 20 mismatch seeds at tt | <= 4.3 dB, >= 11 dB | 1.99 to 2.06 dB, 16.03 to 16.51 dB | |
| model NF against transistors (model) | <= 0.4 dB | not built (step 3) | |

![S21, S11 and NF at tt](doc/img/rf_tt.png)

The figure is made by `make plots` (generator `doc/plots/make_plots.py`) from the sp and noise
benches at tt, schematic with estimated wire loads.

## Commands

    make check     # the test command: pytest, then signoff run signoff/matchguard.toml
    make sim       # every bench at tt, then a table of figure, limit and margin
    make plots     # doc/img/rf_tt.png
    make sizing    # device tables and the first-cut sizes of the core (sizing/size.py)

`.ci/run` makes the Python environment (`.venv`, from requirements.txt: numpy, scipy,
scikit-rf, pytest, matplotlib) and calls `make check`. ngspice 45, the IHP SG13G2 kit under
PDK_ROOT and `signoff` come with the machine.

## Sign-off

The project needs `signoff`, the sign-off tool that comes with the machine. It runs every bench
at the five corners and the mismatch seeds, holds each figure to the specification's locked rows
(`signoff/matchguard.limits.toml`) and plants the faults in a copy. Its last line is its verdict,
and only **SIGNOFF PASS** is signed off. Today it ends with SIGNOFF OPEN: everything that fails
stands in `signoff/pending` with its reason, which CI prints:

- the four ESD rows, measured by their benches at every corner (above) but not judged: signoff asks
  these unpowered benches' locked rows for a reason that only the specification's owner can add
  (doc/notes/esd-rows-unpowered.md);
- the model and its row (step 3), the drawn core with DRC, LVS, extraction and its layout fault
  (step 2), the model's fault;
- two block budgets of the plan that no row holds (abs(v(vdd)/v(d)) and D_T's drop at -40 C);
- one listed test miss (a strict xfail).

## The co-design (sizing/)

`sizing/nmos_sweep.sp` sweeps sg13_lv_nmos (rfmode = 0) for gm/ID and fT tables; `sizing/size.py`
counts the pad capacitance Cp of the ESD pair in the source the core must match
(R' = Rs/(1 + (w Cp Rs)^2), X' = w Cp Rs R'), sweeps M1's width at the budgeted current for the
least predicted noise (Shaeffer and Lee's power-constrained match, with the Q = 10 coils' loss),
solves LS, LG and Cdc, and prints each value with its reason and the predicted NF, S21, the gate
divider k and RB (Cdc + Cgs). `sizing/refine.py` tunes the sizes on whole-circuit ngspice runs.
The netlist copies the values by hand (doc/notes/core-sizing.md).

## Files

| path | what |
|---|---|
| circuit/ | one subcircuit a file: esd_pair, cascode, bias, clamp, decap (the leaf cells), coil, and the top matchguard |
| benches/ | plain ngspice decks, one a bench; benches/parts/ holds the bond wire |
| matchguard/ | the RF measurements (numpy, scipy): Touchstone reader, K and abs(delta), NF, rejection, settle time, and the benches' post step |
| tests/ | pytest against scikit-rf on known two-ports, ngspice cases in tests/cases/, the planted faults in tests/faults/ |
| sizing/ | device tables and the sizing scripts |
| signoff/ | the configuration, the locked limits (a copy) and the pending list |
| doc/ | review table (doc/review.md), design notes (doc/notes/), plots |
| doc/ | the second design review's cases (doc/design_review.rst) |
