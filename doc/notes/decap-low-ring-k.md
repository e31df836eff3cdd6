# decap: a small core-rail bank leaves K low near 0.35 GHz

**Failure.** First cut with the core-rail bank at 10 cells (74 pF) and Rf = 5.0 ohm: the sp
bench gave k_min = 1.145 at 0.367 GHz at ff_cold (1.354 at 0.355 GHz at tt), under the 1.2
budget for the worst corner. On the fine 0.5 to 3 GHz grid K was lowest at its 0.5 GHz edge
(1.63 at ff_cold), so the dip lies below that grid, in the decade sweep.

**Cause.** Below about 0.6 GHz LD (2.47 nH with its model's fixed 9.0 ohm series loss) no
longer isolates the drain from vddc, and the bond wire with the vdd bank forms a second,
lower ring (0.3 to 0.7 GHz). The drain then reaches vdd, and D_T carries that to the pad: S12
rises where S21 is still small and K dips. The damping there comes from Rf with the core-rail bank.

**Fix.** Core-rail bank of 20 cells (147 pF), Rf kept as large as the drop allows (5.3 ohm).
K below 2 GHz at ff_cold against the bank (Rf 5.3 ohm): 10 cells 1.20, 14 cells 1.66,
16 cells 1.89, 20 cells 2.35, 24 cells 2.79; with Rf = 1 ohm and 20 cells, 0.60. Now k_min
is the one near the band (4.7 to 5.4 GHz): 1.94 tt, 1.83 ff_cold, 2.12 ss_hot, 2.14 ss_cold,
1.79 ff_hot; K below 2 GHz is lowest at ff_hot (1.82 at 0.31 GHz).

Runs: sp (`signoff sim signoff/matchguard.toml sp --corner C --samples 0`), 2026-12-22, with the
cascode and bias as they stood that day; schematic with estimated wire loads. These figures move
as the core is sized.
