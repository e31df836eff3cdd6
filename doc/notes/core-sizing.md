# Core sizing: how the cascode and bias reached their values, and what failed on the way

Flow: `sizing/nmos_sweep.sp` (gm/ID and fT table of sg13_lv_nmos, rfmode = 0, L = 0.13 um,
Vds = 0.45 V, tt) -> `sizing/size.py` (first cut with the pad capacitance in the input network)
-> `sizing/refine.py` (Nelder-Mead on whole-circuit ngspice runs with an ideal bias) -> the
netlist, copied by hand -> the benches on the real cells. All figures below are from the
schematic with estimated wire loads, 2026-12-22.

## First cut (`make sizing`)
With 6 mA in M1 and Cp = 387 fF (5 diodevdd_4kv, 2 diodevss_4kv, 40 fF pad and strap), the
branch behind the pad must present R' = 33.4 ohm and X' = +23.5 ohm. Sweeping M1's width, the
least predicted NF with a predicted gain of at least 17 dB is at 300 um: LS 0.144 nH, LG 2.83 nH,
k = 0.76, RB (Cdc + Cgg) = 37 ns, predicted NF 1.94 dB. The coils' Q of 10 dominates: every nH
of LG costs about 3.6 ohm against R', which is why M1 is wider (more Cgs, less LG) than the
textbook power-constrained optimum (Cgs about 1/(3 w Rs), 130 um).

## Refinement and the netlist's values
The search first ran from hand values (M1 200 um) and gave M1 220 um (60 fingers of 3.66 um),
LG 2.78 nH, LS 0.23 nH, LD 2.47 nH, Cout 11.8 um square, M2 160 um: these are the netlist's.
A later run of `refine.py` from size.py's first cut, with M2's gate bypass in place, ended at
M1 178 um, LG 3.10 nH, LS 0.109 nH (S21 2.3 dB higher, S11 at worst -14.2 dB against -16.9 dB,
NF 0.05 dB higher, `refine.py --check` at five corners). The netlist keeps the first point for
its match margin; both meet every row.

## Reasons for the cascode's sizes

| device | reason |
|---|---|
| Cdc | DC block from g to M1's gate, about 1.8 pF. Large against Cgs (about 0.3 pF), so the gate divider k = Cdc/(Cdc + Cgs) is about 0.86: gain is kept, and under ESD M1 sees only k of g's step. |
| RB | Bias feed from vg1, about 21 kohm. At 17 kohm or more its noise term (about 860 ohm/RB) stays small, and RB (Cdc + Cgs), about 45 ns, is well inside the 110 ns start-up allowance. |
| M1 | rfmode = 0, so no fixed 40 ohm gate resistor. 60 fingers of 3.66 um (220 um) give Cgs of about 0.3 pF, the width at which LG stays small enough for the loss of a Q = 10 coil while 6 mA gives an fT of about 35 GHz. The replica copies two of its fingers (N = 30). |
| M2 | Common-gate cascode, 32 fingers of 5 um (160 um), wide enough that its Vgs leaves M1 about 0.28 V of Vds at ss, -40 C, 1.08 V. |
| Cout | 0.21 pF, the series arm of the output L-section with LD: the drain sees about 200 ohm. |
| Cg2 | 2.4 pF beside M2, M2's gate to ground at RF (11 ohm at 5.8 GHz); its history is failure 3 below. |

## Failures and fixes
1. **M1 in triode at ss, -40 C** (refine's ideal bias, vg2 divider at 0.87 of vddc, M2 120 um):
   M1's Vds 0.18 V, S21 12.3 dB, S11 -8.7 dB at ss_cold. Cause: M2's Vgs (0.73 V, body effect
   at cold slow corner) took the headroom. Fix: vg2 at 0.95 of vddc and M2 160 um: Vds 0.28 V,
   S21 16.6 dB, S11 -18.1 dB at ss_cold.
2. **Plain diode replica set M1 13% low** (5.19 mA for 60 x 100 uA at tt). Cause: the replica
   ran at Vds = Vgs = 0.61 V against M1's 0.44 V; DIBL at L = 0.13 um. Fix: a replica of the
   cascode too (MR2, 1/60 of M2, gate on vg2), with MR1's gate fed from iref: 5.86, 5.83, 5.90 mA
   at tt, ss, ff (2.4, 2.8, 1.6% under), inside the 5% budget.
3. **M2's gate not grounded at RF**: with only the bias cell's 0.6 pF on vg2 (46 ohm at
   5.8 GHz) S21 was 14.5 dB at tt (sp bench). Fix: Cg2, 2.4 pF beside M2 in the cascode cell:
   16.4 dB, K 2.5. 1.0 pF gave 15.6 dB; 5.4 pF gave 16.6 dB with less S11 margin.

## Where the core stands (signoff run, schematic with estimated wire loads)
| figure | tt | worst corner |
|---|---|---|
| S21 (sp) | 16.35 dB | 15.60 dB at ss_hot |
| NF (noise) | 2.01 dB | 2.45 dB at ss_hot |
| S11 max 5.7 to 5.9 GHz | -20.1 dB | -17.6 dB at ss_hot |
| K min 0.1 to 20 GHz | 2.48 | 2.29 at ff_hot |
| I(M1) | 5.86 mA | |
