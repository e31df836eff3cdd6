# Crossings

Each block's shortest bench was run once at the crossings that the operating ranges allow,
beyond the five locked corners: slow devices cold at the high supply (ss_cold_hv), fast devices
hot at the low supply (ff_hot_lv), and MOS against passives at both temperature ends (ss with
passives bcs at 1.08 V, ff with passives wcs at 1.32 V). The corners are in
crossings/crossings.toml, and the table below is the output of `make crossings` (2026-12-22,
schematic with estimated wire loads; leakage at each corner's own temperature and supply).

| block | figure | limit | ss_cold_hv | ff_hot_lv | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|
| esd_pair | esd_ps.vgs_peak_v | <= 4.0 | 2.825 | 2.479 | 2.715 | 2.731 | 2.621 | 2.595 |
| esd_pair | esd_nd.vgs_peak_v | <= 4.0 | 2.383 | 2.154 | 2.254 | 2.175 | 2.364 | 2.289 |
| cascode | sp.s21_db | >= 11 | 16.9 | 15.07 | 16.35 | 15.5 | 16.5 | 15.63 |
| cascode | sp.s11_max_db | <= -9 | -19.45 | -24.35 | -23.85 | -19.52 | -18.06 | -20.09 |
| cascode | sp.k_min | >= 1 | 2.75 | 2.635 | 2.646 | 2.645 | 2.761 | 2.78 |
| cascode | sp.delta_max | <= 1 | 0.9973 | 0.9972 | 0.9971 | 0.9971 | 0.9974 | 0.9974 |
| cascode | noise.nf_db | <= 4.3 | 1.572 | 2.485 | 1.618 | 2.474 | 1.588 | 2.43 |
| bias | mirror.ratio | 0.97 to 1.03 | 0.9925 | 1.007 | 0.9858 | 0.9951 | 0.9989 | 1.017 |
| bias | startup.settle_us | <= 2 | 1.078 | 1.049 | 1.028 | 1.044 | 1.083 | 1.082 |
| clamp | leakage.clamp_ua | <= 10 | 0.002992 | 6.09 | 0.001371 | 0.1369 | 0.05036 | 7.082 |
| clamp | ramp.clamp_peak_ma | <= 1 | 0.0317 | 0.02192 | 0.01794 | 0.003155 | 0.03612 | 0.03202 |
| clamp | hbm.rail_peak_v | <= 2.0 | 1.333 | 1.19 | 1.332 | 1.426 | 1.143 | 1.191 |
| clamp | hbm.clamp_dev_peak_v | <= 4.0 | 1.333 | 1.19 | 1.332 | 1.426 | 1.143 | 1.191 |
| clamp | hbm.vgs_peak_v | <= 4.0 | 2.736 | 2.312 | 2.604 | 2.572 | 2.528 | 2.463 |
| decap | pdn.zvdd_max_ohm | <= 15 | 3.744 | 3.744 | 3.77 | 3.745 | 3.743 | 3.694 |

Every figure is within its limit. One case failed before the clamp's hold was redesigned: a
2 kV HBM discharge at ss_bcs_cold outlasted the first hold (rail 4.86 V, MN 4.79 V, MC 4.86 V;
design review R1, doc/notes/clamp-design.md). It is kept as rows of signoff/crossings.toml,
which CI runs: the HBM rail, the clamp devices and M1's Vgs at ss_bcs_cold. The replica mirror's
lowest ratio, 0.986, is also at ss_bcs_cold.
