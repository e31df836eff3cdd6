# Clamp: the hold from a powered state and on supply edges (design-review L3, L4)

Figures here come from `signoff sim signoff/matchguard.toml BENCH --schematic` on the clamp as
it stood at each step, unless they say extracted. The finished clamp's figures are in
clamp-design.md.

## Failures met on the way

**The powered clamp never latched (L3).** With the supply behind 5 ohm, a 2 kV discharge into the
pad of the powered IP took the rail to 4.02 V at ff_cold (M1 Vgs 4.79 V). From a powered state x
sits at vdd, so the single inverter MP, MN saw only the rail's rise as drive, and MN, its gate at
1.3 V, held gc near 1 V. The re-arm edge on f was too weak to pull y (4.9 pF) down against MPF, so
the keeper stayed disarmed and the clamp let go after 40 ns. Fix: the driver became three stages
(MP1 wide and MN1 weak, so n1 swings at about 0.4 V of rise), MRF holds the keeper from the
first ns on f while MS pulls y down, MPF became 2 um long and MS 4 um wide. The rail's peak fell
to 1.96 V at the worst corner.

**The hold grew on a weak supply (L4).** MT's current falls with the rail, and a supply behind 20
ohm held the rail at 0.5 V, so the hold lasted 10 us at tt (clamp_on_us 9.99, vdd 0.54 V). Fix: RT,
an rppd from vdd, charges C2 at a rate that follows the rail, and the release inverter trips near
half the rail, so the hold no longer stretches (0.4 to 0.75 us over the corners). MT stays beside
it and adds about 15% at a high rail.

**The fired clamp oscillated on a powered rail.** With the three-stage driver and a 2 um MN, the
release at ff_hot lifted the rail fast enough to fire the detector again, and the clamp ran as a
relaxation oscillator between 0.6 and 1.1 V. Fix: MN became 0.5 um by 2 um, so gc falls over some
100 ns and the rail rises slower than the detector can follow.

**The tail of an unpowered discharge escaped.** A hold of 0.4 to 0.7 us ends while the discharge
still carries 10 to 60 mA. The floating rail then rose in a sawtooth of short refirings that did
not re-arm the keeper, and reached 2.47 V at ff_cold (hbm). Two fixes were needed:
- the level hold (MP3, MN3, MK2, MD1, MD2), which fires the clamp again whenever the rail passes
  about 1.6 V while y is still low, so the tail is drained;
- CF's top plate moved from gc to n1, which swings fully even in the short refirings.

hbm then read 1.19 to 1.61 V. Two attempts to take the re-arm from elsewhere failed and were
undone:
- from n3, a buffered copy of n1: 2.12 V at ff_cold;
- from n4, a second first stage: the powered clamp no longer latched, 4.16 V.

**The extraction re-armed weakly.** On the first extraction of the drawn clamp, hbm_powered at
ff_cold read 2.49 V at 20 ohm and hbm_repeat 4.32 V. The f pulse (CF 0.26 pF into RF 100 kohm,
26 ns) did not pull y under the release inverter's threshold. MS went to 8 um and RF to 200 kohm,
and hbm_powered reads at most 1.98 V on the extraction.

## Unmet: a second discharge on a charged rail (hbm_repeat)

The level hold leaves the floating rail at its trip, 1.4 to 1.7 V, after a discharge. A second
discharge 20 us later starts from there, and the detector needs 0.4 to 0.85 V of rise before
MP1 turns on, so the rail's first peak is 2.43 to 2.78 V on the extraction at tt, ss_hot, ss_cold and
ff_cold. At ff_hot, leakage drains the rail between the discharges (1.98 V). With 1 um diodes in
the level hold (below) it read 2.10 to 2.58 V. The old clamp
drained the rail to 0.3 to 1.1 V, because its hold, slow at a low rail, lasted the whole discharge.
The attempts below are recorded as run.

| attempt | change | result | run |
|---|---|---|---|
| 1 | one diode in the level hold, for a lower trip | hbm_repeat 2.28 V at ss_cold; the hold held a powered rail at ff_hot (supply_edge on 1.33 us, vdd 0.47 V) | schematic, `build/exp/s1` |
| 2 | MS2, gated by h1, re-arms the keeper whenever the level path conducts, so that the full hold drains the rail | hbm_repeat 1.19 to 1.52 V, but at 85 C the stack's leakage held MS2 on after power-up and the keeper latched (leakage 1.2 A at ff_hot) | schematic, `build/exp/s5` |
| 3 | MS2 gated by h3, over a 72 kohm rppd under the diodes | no latch, but MS2 never turned on (rail_end 1.74 V, hbm_repeat 2.60 V at ss_cold) | schematic, `build/exp/s7` |
| 4 | MP1 doubled to 64 um, for a faster first stage | hbm_repeat 2.54 V at ss_cold | schematic, `build/exp/s4` |

A trip that lies between the highest supply (1.32 V at ff_hot) and a level from which the
detector's rise stays under 2.0 V (about 1.3 V at ss_cold) cannot be set by threshold stacks.
Their spread over the corners is 1.34 to 1. The row stays in signoff/pending with its best figure.

## Unmet: a first discharge at ff_cold (hbm), and the level hold's diodes

The crossing runs found the clamp latched in a 1 us power-up ramp at ff_wcs_hot (1.2 A from
the supply). There the level hold's trip falls under the highest supply. While y is still low
after the ramp, the level path fires the clamp, each firing re-arms the hold, and r2 never
falls. The diodes were made long to raise the trip. That raised it at ff_cold as well, where the
hold's timer is shortest (0.27 us on the extraction). There the tail of the discharge rises in
refirings that do not re-arm, and the floating rail reaches 2.18 V.

| attempt | level hold's diodes | ramp at ff_wcs_hot | hbm at worst | run |
|---|---|---|---|---|
| 1 | two, 1 um by 1 um | latched, 1233 mA | 1.71 V (ss_cold), extracted | `signoff run signoff/matchguard.toml`; crossings on the extraction, `build/exp/cross` |
| 2 | two, 0.5 um by 2 um | latched, 1233 mA | not run | crossings on the schematic, `build/exp/cs4` |
| 3 | 1 um by 1 um and 0.5 um by 4 um | latched, 1233 mA | not run | crossings on the schematic, `build/exp/cs6` |
| 4 | two, 0.5 um by 4 um (drawn) | 0.067 mA | 2.18 V (ff_cold), extracted | `signoff run signoff/matchguard.toml`, 2026-12-23 |

The drawn clamp keeps attempt 4. A latch in a power-up is a failure in use, while the hbm figure
at ff_cold leaves every clamp device under 4.0 V (2.18 V) and M1's Vgs at 3.19 V. Both rows stay
in signoff/pending.
