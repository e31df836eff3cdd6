# Clamp: the hold followed the rail down in an HBM discharge (design-review R1)

**Failure.** In a 2 kV HBM discharge in PS mode the first clamp let go at about 200 ns and was off
by 600 ns, while 22 mA still flowed. The 206 pF decap took the rest of the charge, and the floating
rail reached 3.91 V at tt (the hbm bench's network on the old clamp, plain ngspice; the review
saw 4.86 V at ss_bcs_cold).

**Cause.** The hold timer was C2 from vdd to y and R2 from y to vss, with MR's gate on y. An HBM
current decays over about 150 ns, and the rail falls with it from 1.24 V to about 0.5 V. C2 pulled
y down with the rail, so y fell under MR's threshold after 200 ns at tt, however long tau2 was.

**Fix.** The keeper is armed by a power-up timer that does not follow the rail (C2 from y to vss,
charged from the rail) through a release inverter whose output r is the rail while y is low, and
MK and MR are 20 um each so that the keeper still beats R1 at a rail of 0.3 V. A first cut with a
1 Mohm rppd as the charging resistor held at the six corners it was run at (rail 1.14 to 1.42 V). A 2.5 us timer
did not: the inverter tripped at the end of the discharge, where its threshold falls with the
rail (rail 1.75 V at ss_bcs_hot). The rppd was then replaced by MT (clamp-timer-rest-current.md).
