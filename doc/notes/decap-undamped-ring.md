# decap: the undamped bank rings with the bond wire

**Failure.** A plain cap_cmim bank on vdd (14.7 pF) with a 1 ohm rail filter and 7.4 pF on vddc,
no damping branch: the 1 nH bond wire and the rail resonate, and the drain reaches the input
through vdd and D_T.
- pdn bench, tt: abs(Z(vdd)) peaks at 112 ohm at 1.02 GHz; abs(v(vdd)/v(d)) up to 1.9.
- sp bench: K = -0.007 at 0.74 GHz (tt) and 0.008 at 0.76 GHz (ff_cold); |delta| up to 1.32.

**Cause.** The ring's Q is set only by the bond wire's 0.1 ohm and the caps' 55 mohm; LD ties the
drain to the ringing rail, D_T ties that rail to the pad (design-review F1).

**Fix.** Two damping branches: on vdd, Rd = 8.25 ohm (about sqrt(1 nH/14.7 pF)) in series with
44 pF (3 x C); and the rail filter Rf (5.3 ohm, as large as the 50 mV drop allows) with a
147 pF core-rail bank behind it. With the first-cut decap: abs(Z(vdd)) at most 3.7 ohm
(tt, 0.62 GHz), 3.8 ohm (ff_cold), 3.7 ohm (ss_hot); K at least 1.83 at ff_cold.

Runs: pdn (a copy in a scratch folder with the kit's corner libraries) and sp
(`signoff sim ... sp`), tt and ff_cold, 2026-12-22; schematic with estimated wire loads.
