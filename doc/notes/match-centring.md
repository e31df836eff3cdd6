# Match centred for the LG tolerance

The input network was tuned for a nominal LG, and its S11 minimum sat at 5.82 to 5.89 GHz, so a
coil 20% low gave −8.51 dB at ss_hot. The output L-section (LD, Cout) resonated at 5.66 GHz at
tt and 5.50 GHz at ss_hot, which put the S21 peak at 5.62 and 5.50 GHz, under the band.

LG, LS, LD and Cout were searched (Nelder-Mead on the sp deck that signoff writes, at the five
corners, with LG at 0.85, 1.0 and 1.15 of nominal) for the best S11 over that tolerance and an
S21 peak near 5.8 GHz. The search was run on the replica bias with N = 30.

| element | before | after |
|---|---|---|
| LG | 2.78 nH | 2.90 nH |
| LS | 0.23 nH | 0.23 nH |
| LD | 2.47 nH | 2.31 nH |
| Cdc, Cout | 1.35 pF, 0.21 pF | unchanged |

Worst S11 from 5.7 to 5.9 GHz over the five corners with LG at 0.85 and 1.15 of nominal went
from −9.83 dB to −10.34 dB (ff_hot, LG low). The S21 peak moved from 5.62 to 5.76 GHz at tt;
over the corners it lies at 5.62 to 5.94 GHz, because Cgs and the drain capacitance move with
process. S21 at 5.8 GHz is 16.19 dB at tt. The row `s11_lg_tolerance` runs the sp deck as the
bench `sp_lg` with the top's `lgscale` at 0.85 and 1.15 (`signoff sim signoff/matchguard.toml
sp_lg --corner C --samples 0 --at lgscale=0.85,1.15`). Figures are from the schematic with
estimated wire loads.
