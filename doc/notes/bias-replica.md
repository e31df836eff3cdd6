# Bias replica: ratio, saturation and mismatch

The bias cell (`circuit/bias.sp`) sets M1's current as N = 30 times the reference, 200 uA, so
6 mA. The replica is two of M1's 3.66 x 0.13 um fingers (MR1) under one of M2's 5 um fingers
(MR2), both separate instances from M1 and M2. MR1's gate is fed from the iref node through Rv1,
so vg1 is MR1's Vgs and the iref pin sits at vg1 (0.55 to 0.72 V). Rs1 (about 6.7 ohm) under MR1
stands for half of LS's DC drop scaled by N. vg2 is pulled up to vddc by Rp and held one pMOS Vsg
above vg1 by MP, with Cf on it. A pMOS current source from vddc can't feed vg2, because at ss,
-40 C, 1.08 V vddc is 1.046 V and vg2 must be above 0.95 V. The resistor needs no headroom,
and MP clamps vg2 where there is some. The cell draws iref plus Rp's current, at most 243 uA (ff, 85 C,
1.32 V).

All figures are from the schematic with estimated wire loads.

## Devices

| name | kit device | w | l | ng | nets (d g s b, or a b sub) |
|---|---|---|---|---|---|
| XMR1 | sg13_lv_nmos, rfmode 0 | 7.32 um | 0.13 um | 2 | xr vg1 sr vss |
| XMR2 | sg13_lv_nmos, rfmode 0 | 5 um | 0.13 um | 1 | iref vg2 xr vss |
| XRs1 | rppd, b 0 | 30 um | 0.5 um | | sr vss vss |
| XRv1 | rppd, b 0 | 0.5 um | 10 um | | iref vg1 vss |
| XRp | rppd, b 0 | 0.5 um | 19 um | | vddc vg2 vss |
| XMP | sg13_lv_pmos | 14 um | 0.13 um | 2 | pf vg1 vg2 vg2 |
| XMF | sg13_lv_nmos, rfmode 0 | 10 um | 0.13 um | 2 | pf vg1 vss vss |
| XCf | cap_cmim | 20 um | 20 um | | vg2 vss |

MP's n-well is its own, tied to vg2. The cell's ports are unchanged (iref vg1 vg2 vddc vss).

## Reasons for the sizes

| device | reason |
|---|---|
| XMR1 | Two of M1's fingers as a separate instance, so that it mismatches M1 as drawn. Its area sets the spread of I(M1)/(N iref): 3.9% sigma over 20 seeds at tt, against 4.7% with one finger (N = 60). |
| XMR2 | One of M2's fingers at 40 uA/um against M2's 37.5, so MR1's Vds is within 50 mV of M1's. Both replica devices must stay saturated inside vg1, which is only Vdsat(MR1) + Vdsat(MR2) + 75 mV at ff, 85 C. |
| XRs1 | About 6.7 ohm, half of 30 times LS's series resistance (0.42 ohm in the coil model at 0.115 nH), so MR1's source sits where M1's does. DIBL makes up the other half, because MR2's drain sits 0.4 V below M2's and MR1 gets the lower Vds. Its size follows LS. |
| XRv1 | Carries no DC current; with MR1's Cgs it filters iref's noise. |
| XRp, XMP | Rp pulls vg2 up to vddc and MP holds it one pMOS Vsg above vg1, so vg2 follows MR1's Vgs over process and temperature and not vddc. At 1.08 V MP is off and vg2 sits at vddc, which leaves M1 0.10 V over Vdsat at ss, -40 C. At 1.32 V MP holds vg2 at 0.91 V at ff, 85 C, where MR2's Vds clears Vdsat by 20 mV. |
| XMP | Wide, in weak inversion: Rp's current (20 to 43 uA at ff, 85 C) still doubles from 1.08 to 1.32 V and moves vg2 by 40 mV. |
| XMF | Foot under MP on vg1, which cuts MP's branch when iref is open (doc/notes/powerdown.md). In operation it is in triode with pf under 14 mV, and vg2 moves by less than 0.5 mV. |
| XCf | 0.6 pF; with Rp and MP it keeps vddc's noise off M2's gate, while Cg2 in the cascode takes RF. |

## Results

`ratio` is I(M1)/(N iref) from the `mirror` bench. The margins are Vds less the model's Vdsat
from `mirror_margins`, a design aid with device probes that runs on the schematic only and has no
row.

    signoff sim signoff/matchguard.toml mirror --corner C --samples 0 --at vdd=1.08,1.32
    signoff sim signoff/matchguard.toml mirror_margins --schematic --corner C --samples 0 --at vdd=1.08,1.32

| corner | vdd (V) | ratio | M1 margin (V) | MR1 margin (V) | MR2 margin (V) | vg1 (V) | vg2 (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.08 | 0.9949 | 0.112 | 0.086 | 0.111 | 0.638 | 0.996 |
| tt | 1.32 | 1.0006 | 0.176 | 0.138 | 0.054 | 0.634 | 1.057 |
| ss_hot | 1.08 | 0.9982 | 0.094 | 0.069 | 0.142 | 0.669 | 1.018 |
| ss_hot | 1.32 | 1.0038 | 0.176 | 0.138 | 0.067 | 0.663 | 1.097 |
| ss_cold | 1.08 | 0.9893 | 0.103 | 0.085 | 0.231 | 0.719 | 1.045 |
| ss_cold | 1.32 | 0.9925 | 0.252 | 0.221 | 0.085 | 0.710 | 1.199 |
| ff_cold | 1.08 | 0.9903 | 0.126 | 0.100 | 0.089 | 0.611 | 0.974 |
| ff_cold | 1.32 | 0.9952 | 0.178 | 0.141 | 0.044 | 0.608 | 1.021 |
| ff_hot | 1.08 | 1.0069 | 0.051 | 0.018 | 0.061 | 0.559 | 0.867 |
| ff_hot | 1.32 | 1.0131 | 0.099 | 0.052 | 0.021 | 0.555 | 0.908 |

At the crossing corners, each at its own supply:

    signoff sim crossings/crossings.toml mirror mirror_margins --schematic --corner C --samples 0

| corner | ratio | M1 margin (V) | MR1 margin (V) | MR2 margin (V) |
|---|---|---|---|---|
| ss_cold_hv | 0.9925 | 0.252 | 0.221 | 0.085 |
| ss_bcs_cold | 0.9857 | 0.108 | 0.089 | 0.227 |
| ss_bcs_hot | 0.9950 | 0.100 | 0.074 | 0.137 |
| ff_hot_lv | 1.0069 | 0.051 | 0.018 | 0.061 |
| ff_wcs_cold | 0.9988 | 0.170 | 0.134 | 0.051 |
| ff_wcs_hot | 1.0168 | 0.088 | 0.043 | 0.032 |

Over 20 mismatch seeds at tt (`signoff sim signoff/matchguard.toml mirror --corner tt --samples 20`)
the ratio runs from 0.936 to 1.096, sigma/mean 3.9%. The locked mismatch rows hold at every seed:
NF 1.975 to 2.041 dB (`... noise --corner tt --samples 20`), S21 16.19 to 16.67 dB (`... sp
--corner tt --samples 20`).

The loop and start-up, at the five corners and the six crossings (`signoff sim CONFIG bias_loop
startup --corner C --samples 0`): the step response of M1's current does not overshoot (below
1e-7 %, settling in 116 to 177 ns), and start-up settles in 1.028 to 1.083 us.

With every powered and ESD bench at the five corners (`signoff sim signoff/matchguard.toml sp
noise supply esd_pd esd_ps esd_nd esd_ns startup function pdn bias_loop mirror --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`) S21 (15.69 dB at worst), NF (2.43 dB), S11,
K, delta, supply rejection, the four ESD rows, function and power (7.44 mW at tt, iref
included) are met.

## Bench reference

iref is 200 uA in every bench that sets it (sp, noise, supply, pdn, function, bias_loop, whose
step is now 200 to 210 uA, and mirror). In the start-up bench's pMOS mirror RSET went from 4.9 to
1.2 kohm: 2.0 kohm gave only 160 uA, because MP1's Vsg rises with the current. 1.2 kohm gives
203 uA at tt, 1.2 V.

## Failures met on the way

Each was run with the change in `circuit/bias.sp` and
`signoff sim signoff/matchguard.toml mirror mirror_margins --schematic --corner C --samples 0 --at vdd=1.08,1.32`.

1. **The fixed divider can't serve both supply ends.** With N = 30 and vg2 still at 0.95 of
   vddc, MR2's Vds fell 65 mV under Vdsat at ff, 85 C, 1.08 V and 245 mV under at 1.32 V
   (ratio 1.029), while ss, -40 C, 1.08 V left M1 only 60 mV. A sweep of vg2 as an ideal
   source (a scratch operating-point deck with the kit's corner models, not kept) showed that
   ff, 85 C needs vg2 between 0.85 and 0.93 V and ss, -40 C above 0.95 V, so vg2 must track
   the devices. Fix: Rp and MP, which put vg2 one pMOS Vsg above vg1.
2. **MP's width sets the balance at ff, 85 C.** 10 um left MR2 4 mV over Vdsat at 1.32 V;
   20 um left MR1 6 mV over at 1.08 V. Fix: 14 um (21 and 18 mV).
3. **MR1's source on vss read the mirror 4% low** (0.960 at ss, -40 C, 1.08 V): LS's series
   resistance drops 5 mV under M1. A full copy (31 ohm) read 3.9% high at ff, 85 C, 1.32 V,
   because MR2's lower drain already trims MR1 by DIBL. Fix: Rs1 of about 13 ohm (0.986 to
   1.017 over all corners). Note that it is matched to the coil model's series resistance; a
   real LS with a lower DC resistance reads M1 high, by about 4% if it had none.

## Rs1 after the match moved

When LS went from 0.23 to 0.115 nH (doc/notes/match-centring.md), the coil model's series
resistance under M1 halved, and Rs1 at 13 ohm over-compensated it: the ratio read 1.016 to 1.038
at the five corners, 1.038 at ff_hot and 1.32 V, on the schematic and on the extracted core
alike. Rs1 was halved to about 6.7 ohm (30 um wide): 0.998 to 1.026 on the schematic
(`signoff sim signoff/matchguard.toml mirror --samples 0 --schematic --at vdd=1.08,1.32`). A 40 um
Rs1 did not fit under M1's row in the layout.
