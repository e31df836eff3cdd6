# Clamp: the hold timer still drew current in the leakage window

**Failure.** With a 1 Mohm rppd charging C2 (tau2 about 5 us) the leakage bench (85 C, 1.32 V)
gave 9.86 uA at ff_hot with a 2/2 um, 0.5/10 um release inverter, and 7.94 uA at ff_hot and
2.52 uA at tt with a long, weak one (MPR 0.5/5 um, MNR 0.5/20 um). The old clamp gave 7.01 and
1.54 uA, against budgets of 9 uA at ff and 2 uA at tt. A snap device MPF brought tt to 1.74 uA, but
the snap still came after 4 us at ss and wcs corners (4.49 uA at ss_hot, 11.6 uA at ff_wcs_hot).

**Cause.** The bench averages 4 to 5 us after the start of a 1 us ramp, and a 5 us timer is only
half charged then: R2 carries (vdd - y)/R2 and the inverter, with y mid-rail, carries its through
current. A faster RC timer releases during an HBM discharge (clamp-hbm-hold.md): an RC charges y
at a rate proportional to the rail, which separates a powered rail from a discharge by only about
five times in charge.

**Fix.** MT, an sg13_lv_pmos of 0.5 um by 10 um with its gate at vss, charges C2 in place of the
rppd. Its current falls steeply with the rail, so y stays under 0.1 V for 2 us of a discharge but
trips the inverter within 3.2 us on a powered rail. The leakage figures are back at the old
clamp's (7.07 uA at ff_hot, 1.56 uA at tt), and the 1 Mohm rppd is gone.
