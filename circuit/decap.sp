* decap: supply decoupling of matchguard (first cut).
* Ports: vdd vddc vss
*   vdd : pad rail, fed through the 1 nH bond wire; the clamp and D_T sit on it
*   vddc: filtered core rail for LD and the bias cell
*   vss : ground
* Sized against the 1 nH bond wire (design-review F1): undamped (this vdd bank alone, a 1 ohm
* filter, 7.4 pF on vddc) the bond wire and the rail ring near 1 GHz, abs(Z(vdd)) 112 ohm and
* K about 0. Here the ring is damped twice, by the RC branch on vdd and by the rail filter with
* the core-rail bank behind it (that pair is a second damping branch).
* Budgets: drop vdd to vddc <= 50 mV; abs(Z(vdd)) <= 15 ohm and abs(v(vdd)/v(d)) <= 0.1 from
* 0.1 to 20 GHz (pdn bench). Open: abs(v(vdd)/v(d)) is 0.12 to 0.16 near 0.4 GHz in the first
* cut (see the decap design notes).
* Unit cap: cap_cmim 70 x 70 um = 7.36 pF (the kit's PCell stops at 8 pF a cell; m counts
* cells). Total cap_cmim: 28 cells, 0.137 mm^2, 206 pF.
.subckt decap vdd vddc vss
* C: bank on the pad rail, 2 cells = 14.7 pF. Shorts vdd at RF (1.9 ohm at 5.8 GHz against
* the bond wire's 36 ohm): keeps supply noise off D_T, which ties vdd to the input pad.
XCb  vdd vss cap_cmim w=70u l=70u m=2
* Damping branch: Rd about sqrt(Lbond/C) = sqrt(1n/14.7p) = 8.2 ohm, in series with
* Cd = 3 x C = 44 pF (6 cells), so Rd and not Cd sets the branch near the ring.
* rppd: (2 x 35 ohm.um head + 260 ohm/sq x 1 um)/40 um = 8.25 ohm at typical.
XRd  vdd nd vss rppd w=40u l=1u b=0
XCd  nd vss cap_cmim w=70u l=70u m=6
* Rail filter: 5.3 ohm at typical, 5.7 at wcs and 85 C, (70 + 260 x 0.5)/38 um; at 8.5 mA
* (8 mA core + 0.5 mA bias) it drops 45 to 48 mV, inside the 50 mV budget. As large as that
* budget allows: with the core-rail bank it is the branch that damps the low ring (0.3 to
* 0.6 GHz) seen from the drain, where K dips (1 ohm here gave K = 0.60 at ff_cold).
XRf  vdd vddc vss rppd w=38u l=0.5u b=0
* Core-rail bank, 20 cells = 147 pF: returns LD's RF current locally (1.1 ohm at 1 GHz,
* 0.2 ohm at 5.8 GHz) and, behind Rf, damps the bond wire a second time. Its size is set by K
* at ff_cold below 2 GHz (sp bench, first cut): 10 cells 1.20, 14 cells 1.66, 16 cells 1.89,
* 20 cells 2.35, 24 cells 2.79; 20 leaves room for the core's sizing to move.
XCc  vddc vss cap_cmim w=70u l=70u m=20
.ends decap
