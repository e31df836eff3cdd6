# sp: three bench slips in the first deck

1. **`save vdd` dropped the S-parameters.** With a `save` list in the control block, the sp
   analysis kept no S_i_j vectors: wrs2p wrote nothing ("vector S_1_1 is not available") and
   the check line voided the run. Fix: no `save` in the sp and supply decks.
2. **The decade sweep stopped short of 20 GHz.** `sp dec 200 1e8 2e10` (and 2.01e10) ends at
   19.95 GHz: ngspice stops at the last decade point not past the stop. The post step refused
   the files (K and |delta| need 0.1 to 20 GHz). Fix: stop at 20.3 GHz, so the last point is
   20.18 GHz; pdn uses the same grid.
3. **A bench cap at rfout left it floating.** The DUT's Cout already blocks DC at rfout, so a
   second, bench coupling cap gave rfout no DC path: singular matrix, the operating point fell
   back to a transient one. Fix: port 2 (and the 50 ohm loads in supply and pdn) sit straight
   on rfout; only rfin has a bench coupling cap (100 nF). With it the pad's DC is the DUT's
   own: 0.60 V at tt, set by the ESD diodes' leakage.

Runs: `signoff sim signoff/matchguard.toml sp --corner tt --samples 0`, 2026-12-22.
