# Clamp: a second discharge found the keeper disarmed

**Failure.** With the power-up timer alone, a second 2 kV discharge 20 us after the first drove
the floating rail to 6.06 V at ss_bcs_cold, 5.94 V at ss_cold, 4.06 V at tt and 3.22 V at ss_hot
(hbm_repeat bench, run on that clamp through plain ngspice with the kit's corner libraries).

**Cause.** After the first discharge the floating rail keeps 0.3 to 1.1 V on the decap, since
nothing but leakage drains it. MT charges y from that rail and trips the inverter within 2 to
6 us, so the second discharge meets a disarmed keeper and the clamp holds only for tau1. At
-40 C the rail's charge lasts seconds, longer than a tester's interval between pulses.

**Fix.** MS, gated by gc's rising edge through CF and RF, pulls y low each time the clamp fires,
so every firing re-arms the keeper. On a powered rail MT charges y again and the hold ends within
3.2 us (hbm_powered plug_hold_us). hbm_repeat now gives 1.14 to 1.44 V at every corner and crossing.
