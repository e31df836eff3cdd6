# hbm_powered read the pad's new DC path as clamp current

With Rpd (21 kohm from g to vss) added for the pad's DC, the row hbm_powered_release read 2.4
to 3.6 uA at the five corners against 1 uA, where it had read under 0.01 uA.

The bench takes the clamp's current as the pad rail's current (supply plus the HBM source, less
LD's current) and compares it with a run without a discharge. After the discharge the HBM
network's 100 pF still holds a little charge, and with Rpd it drains from the pad through LG and
Rpd to vss with a time constant of about 2.3 us. That current never reaches the rail, but the
bench counted it as rail current 9 us later.

Fix: the bench also takes LG's sense current off the rail's sum. The row then reads 0.015 uA at
tt and 0.050 uA at ss_cold (`signoff sim signoff/matchguard.toml hbm_powered --corner
tt,ss_cold`, 2026-12-22). The clamp itself was not changed.
