# hbm and hbm_powered benches: set-up failures

**Time step too small at the start.** With the 2 kV step at t = 0 the hbm deck stopped at 2 ps
("Timestep too small", node xdut.xlg.n2) at ss_hot, ss_bcs_hot and ff_wcs_hot, and at 1 ns at
ff_hot. The step now starts at 1 ns and rises in 2 ns, with a 1 ns largest step. The 7.5 uH and
1.5 kohm still set the current's 10 ns rise.

**The supply current showed the cascode, not the clamp.** The first hbm_powered compared the mean
supply current over the last 1 us before and after the discharge. The cascode's current recovers
slowly after a discharge into the pad (1.7 mA low at 3 us, 5.4 uA at 12 us, 1.7 uA at 30 us at tt),
and the charged 100 pF of the HBM network bleeds 0.39 uA into the pad and through D_T. The bench
now runs a reference without the discharge and compares the pad rail's current (the supply's,
plus the pad's, less LD's sense current, which is the cascode's drain current). The change is
4 to 9 nA at every corner.

**The discharge into the powered IP does not fire the clamp.** The supply holds the rail through
the 1 nH bond wire, which rises by about 0.2 V, too little for the detector. A third run, a 10 ns
supply step from 0 V, fires the clamp on a powered rail with the keeper armed, which is where it
could latch. It lets go within 1.2 to 3.1 us at every corner and crossing (plug_hold_us).
