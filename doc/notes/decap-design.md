# decap: sizes and budgets

The decap cell (`circuit/decap.sp`) decouples the pad rail vdd, which the 1 nH bond wire feeds and
on which the clamp and D_T sit, and feeds the core rail vddc of LD and the bias cell through a rail
filter. Undamped, with the vdd bank alone, a 1 ohm filter and 7.4 pF on vddc, the bond wire and
the rail ring near 1 GHz: abs(Z(vdd)) reaches 112 ohm and K falls to about 0
(decap-undamped-ring.md). The ring is damped twice, by the RC branch on vdd and by the rail filter
with the core-rail bank behind it, which forms a second damping branch.

The unit capacitor is a cap_cmim of 70 x 70 um, 7.36 pF, because the kit's PCell stops at 8 pF a
cell; m counts the cells. The cell holds 28 of them, 0.137 mm² and 206 pF in all.

| device | value | reason |
|---|---|---|
| XCb | 2 cells, 14.7 pF | Bank on the pad rail. It shorts vdd at RF (1.9 ohm at 5.8 GHz against the bond wire's 36 ohm), which keeps supply noise off D_T, since D_T ties vdd to the input pad. |
| XRd | 8.25 ohm (rppd 40 x 1 um) | Damping resistor, about sqrt(Lbond/C) = sqrt(1 nH/14.7 pF) = 8.2 ohm. At typical the rppd gives (2 x 35 ohm·um + 260 ohm/sq x 1 um)/40 um = 8.25 ohm. |
| XCd | 6 cells, 44 pF | Three times C in series with Rd, so that Rd and not Cd sets the branch near the ring. |
| XRf | 5.3 ohm (rppd 38 x 0.5 um) | Rail filter, 5.3 ohm at typical and 5.7 ohm at wcs and 85 C, (70 + 260 x 0.5)/38 um. At 8.5 mA (8 mA core and 0.5 mA bias) it drops 45 to 48 mV, inside the 50 mV budget. It is as large as that budget allows, because with the core-rail bank it is the branch that damps the low ring (0.3 to 0.6 GHz) seen from the drain, where K dips; 1 ohm gave K = 0.60 at ff_cold. |
| XCc | 20 cells, 147 pF | Core-rail bank. It returns LD's RF current locally (1.1 ohm at 1 GHz, 0.2 ohm at 5.8 GHz) and, behind Rf, damps the bond wire a second time. Its size is set by K at ff_cold below 2 GHz (decap-low-ring-k.md). |

The budgets are a drop from vdd to vddc of at most 50 mV, and abs(Z(vdd)) at most 15 ohm and
abs(v(vdd)/v(d)) at most 0.1 from 0.1 to 20 GHz, both from the pdn bench
(`signoff sim signoff/matchguard.toml pdn --corner C --samples 0`). abs(v(vdd)/v(d)) is over its
budget below 1 GHz (decap-vdd-over-d-budget.md).
