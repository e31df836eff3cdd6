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

## The redesigned hold at the crossings (2026-12-23)

The clamp's hold was redesigned for ESD into the powered IP and for supply edges (design review
L3, L4; doc/notes/clamp-powered-hold.md). Its benches, and hbm, ramp and leakage again, were run at
the six crossings on the extraction of 2026-12-23 with `signoff sim crossings/crossings.toml
hbm_powered supply_edge esd_powered hbm ramp leakage --samples 0 -j 7`; the other benches of the
table above were not rerun. A bench with parameters gives its worst combination.

| block | figure | limit | ss_cold_hv | ff_hot_lv | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|
| clamp | hbm_powered.rail_peak_v | <= 2.0 | 2.135 | 1.645 | 1.927 | 1.852 | 1.969 | 1.859 |
| clamp | hbm_powered.vgs_peak_v | <= 4.0 | 3.922 | 3.284 | 3.661 | 3.551 | 3.624 | 3.436 |
| clamp | supply_edge.clamp_on_us | <= 1 | 0.6271 | 0.543 | 0.5064 | 0.544 | 0.5979 | 0.7235 |
| clamp | supply_edge.vdd_min_v | >= 1.0 | 1.303 | 1.067 | 1.07 | 1.069 | 1.301 | 1.3 |
| esd_pair | esd_powered.vgs_pd_v | <= 4.0 | 4.007 | 3.5 | 3.714 | 3.601 | 3.92 | 3.817 |
| esd_pair | esd_powered.vgs_ps_v | <= 4.0 | 4.002 | 3.531 | 3.862 | 3.817 | 3.748 | 3.665 |
| esd_pair | esd_powered.vgs_nd_v | <= 4.0 | 2.616 | 2.698 | 2.623 | 2.618 | 2.695 | 2.695 |
| esd_pair | esd_powered.vgs_ns_v | <= 4.0 | 2.619 | 2.7 | 2.626 | 2.621 | 2.697 | 2.697 |
| clamp | hbm.rail_peak_v | <= 2.0 | 1.713 | 1.942 | 2.741 | 2.526 | 1.401 | 1.282 |
| clamp | leakage.clamp_ua | <= 10 | 0.003181 | 7.078 | 0.001335 | 0.1425 | 0.05579 | 8.337 |
| clamp | ramp.clamp_peak_ma | <= 1 | 0.01643 | 0.03732 | 0.01053 | 0.01011 | 0.02483 | 0.06701 |

Five cases are over their limits: hbm at ss_bcs_cold and ss_bcs_hot, and hbm_powered's rail and
the PS and PD pulses of esd_powered at ss_cold_hv. They are kept as rows of signoff/crossings.toml, which CI
runs, and are listed in signoff/pending. With the level hold's first 1 um diodes the ramp latched
at ff_wcs_hot (1233 mA); the drawn clamp reads 0.067 mA there.

## With D_B at three cells

After D_B grew to three diodevss_4kv (doc/notes/esd-4kv-network.md), the rows of
signoff/crossings.toml were run again by CI (`signoff run signoff/crossings.toml`, 2026-12-23).
The same five cases fail: hbm_rail 2.737 V at ss_bcs_cold, hbm_powered_rail 2.138 V at
ss_cold_hv with the supply behind 20 ohm, and esd_powered at ss_cold_hv with PS 4.023 V and PD
4.028 V (4.002 and 4.007 V before). The table above was not run again, and the 2.67 A rows were
not run at the crossings.
