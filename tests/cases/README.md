# Test cases written by the project

Small inputs for `python -m matchguard.post KIND`, each made by a tiny ngspice deck kept here
beside it (plain test circuits, not the IP). Rerun a deck from this folder with
`ngspice -b DECK` (ngspice-45; `set num_threads=1`) to remake its files.

| deck | writes | what the tests expect |
|---|---|---|
| amp2.sp | sp_ok.sp_{dec,fine,band}.s2p | sp figures equal scikit-rf's on the same files; K least at 0.7 GHz (in the 0.5 to 3 GHz sweep); a 22.4 GHz point outside 0.1 to 20 GHz is left out of delta_max |
| amp2.sp | sp_no_edge.* | the band lacks 5.9 GHz: the post fails |
| amp2.sp | sp_short.* | the decade sweep ends at 19.95 GHz: the post fails (K needs 0.1 to 20 GHz) |
| supply3.sp | supply_ok/supply_s.txt | rejection_db = 45.3422, as ngspice's own db(S_2_1) - db(S_2_3) printed |
| supply3.sp | supply_off_grid/supply_s.txt | no 5.8 GHz point: the post fails |
| atten6.sp | noise_ok/noise.txt | a 6 dB pi at 290 K, source noisy: nf_db equals the loss (5.9998 dB) |
| atten6q.sp | noise_quiet_ok/noise.txt | the same, source noisy=0: `noise_quiet` gives the loss |
| ramp_rc.sp | startup_ok/startup.txt | settle_us = T + tau ln(100 (tau/T)(1 - exp(-T/tau))) = 2.8811 us, with T = 1 us and tau = (1 kohm parallel 1 Mohm) x 0.5 nF = 0.4995 us |
| ramp_rc.sp | startup_short/startup.txt | an 8 us run: the post fails |
| spnoise.sp | (run by the tests in a temporary folder) | `touchstone` refers NFmin and Rn from 85 C to 290 K, its NF for 50 ohm equals ngspice's own NF referred the same way, and matchguard.s2p reads in scikit-rf with its noise block; a log without the temperature or a misnamed column fails |

The sp files sit flat here (`CASE.sp_dec.s2p`) because the project's .gitignore keeps only
`tests/cases/*.s2p`; the tests copy a case into a temporary folder under the names the post reads.
