# Clamp: the armed keeper latched in a 1 us power-up ramp at ff_hot

**Failure.** With the keeper armed by the power-up timer, the ramp bench at ff_hot gave
clamp_peak_ma = 1233 (the row is 1 mA): MC turned on at about 350 ns into the ramp and stayed on.

**Cause.** Below about 0.4 V the inverter is too weak to hold gc at vss. gc rose to half the rail,
MK's subthreshold current pulled x under the rail through the 124 kohm R1, and with MR armed the
loop latched. In the old clamp MR was off in a slow ramp, so this loop was never closed.

**Fix.** R3, 100 kohm from gc to vss, holds gc down at a low rail. It draws nothing at rest and
12 uA while gc is at 1.2 V, which MP supplies with ease. clamp_peak_ma is now at most 0.036 mA.
