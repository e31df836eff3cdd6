# PNPN of pnpMPA and npn13G2 through the kit's LVS

## Finding

The node p between the pnp's collector and the npn's base does not survive extraction. The
pnpMPA's collector is its p+ ring in the p-substrate, so p is the substrate net, and on the chip
the substrate is vss. A PNPN with p as a node of its own can't be drawn from these two devices,
and it is not drawn in the product.

The cell `pnpn` holds two pnpMPA (emitter 0.7 x 2 um) and two npn13G2 (Nx = 2), wired with
Metal1 and Metal2 straps as the PNPN is named. Its substrate tap is a separate pin, `sub`, so that
the short shows apart from vss.

| Pin | Devices |
|---|---|
| anode | pnp emitters |
| n | pnp bases, npn collectors |
| p | pnp collector rings, npn bases |
| cathode | npn emitters |
| sub | a ptap1 substrate tap, and the npn13G2's substrate terminal in the schematic |

The schematic (circuit/pnpn.sp) keeps p apart from sub. It was not changed to pass.

## What LVS reports

DRC with the kit's KLayout deck is clean. For this cell signoff extracts with Magic and the kit's
Magic technology, and stops before netgen:

```
PASS  drc          1 of 1 items passed, 5 s
        pass pnpn: no violation
FAIL  lvs          1 of 2 items passed, 0 s
        fail pnpn: the ports p and sub are shorted (that net is the substrate's)
        pass pnpn/port_order: as the configuration's ports
```

Magic's extraction puts the pnp collectors, the npn bases and the tap on one substrate node
(label3x is p, label4x is sub, label1x is n, label0x is anode):

```
substrate "label3x" ...
equiv "label3x" "label4x"
X0 label3x label1x label0x pnpMPA a=1.4p p=5.4u
X2 label1x label3x a_1993_n2090# label3x npn13g2 le=70n we=0.9u
```

The npn13G2's unconnected emitter and exchanged le and we are Magic's own, and signoff mends
them before the match.

The kit's KLayout LVS deck gives the same answer by construction, as read from its BJT rules
(the deck was not run on this cell). It takes the pnpMPA's collector from the ptap (p+ active in
the p-well, outside any n-well) that touches the device, connects every ptap to the p-well and the
p-well to the substrate, and connects the npn13G2's substrate terminal to the same p-well. The
collector terminal therefore always lands on the substrate net, whatever the straps do.

A diagnostic copy in build/ (not committed) with the p label removed and a schematic that puts the
pnp collectors and npn bases on sub passed LVS with "4 devices and 4 ports match", so the short is
the only difference between the layout and the named PNPN.

## Full run of signoff/pnpn.toml

`signoff run signoff/pnpn.toml` ends in SIGNOFF FAIL. Lock passes (the configuration includes no
locked limits), DRC passes, and lef, rebuilt, goals and faults are N/A. Three items fail:

| Pending key | What signoff prints |
|---|---|
| pnpn:lvs | fail pnpn: the ports p and sub are shorted (that net is the substrate's) |
| pnpn:pex | error pnpn: pnpn can't be extracted: the ports p and sub are shorted (that net is the substrate's) |
| pnpn:spec | error run: the configuration has no [[spec]] row |

With these three keys in a pending list, the same run ends in SIGNOFF OPEN (tried on a copy of the
project outside the worktree). The configuration carries the five corners of
signoff/matchguard.limits.toml because signoff refuses an analog configuration without a typical
corner and two extremes of process.

## Trigger-cut bench

benches/candidates/pnpn_cut.sp runs the kit's cards on the schematic, with no layout. The pnp is
one pnpMPA with a, p, ac and pc at 80 times the card's defaults (160 um² of emitter), the npn is
36 npn13G2 at Nx = 10, and R_N (n to anode) and R_P (p to vss) are rppd of about 1 kohm. 20 mA
flows into p from 1 to 20 ns and is cut by 21 ns. The anode takes
`pulse(0 2.67 0 10n 10n 100n 1)`. Wiring (a) keeps p as its own node. Wiring (b) puts the pnp's
collector on vss, as the kit's LVS extracts it. The pad admittance is taken at 5.8 GHz with the
anode at 0 V DC.

Figures from `signoff sim esd4kv/pnpn.toml pnpn_cut --samples 0 --out build/pnpn` (kit models,
schematic):

| Corner | (a) peak V | (a) 50 ns V | (a) 100 ns V | (b) peak V | (b) 50 ns V | (b) 100 ns V |
|---|---|---|---|---|---|---|
| tt | 11.03 | 11.03 | 11.03 | 13.28 | 13.07 | 13.07 |
| ss_hot | 11.78 | 11.78 | 11.78 | 13.94 | 13.82 | 13.82 |
| ss_cold | 11.33 | 11.33 | 11.33 | 13.68 | 13.42 | 13.42 |
| ff_cold | 10.34 | 10.34 | 10.34 | 12.52 | 12.31 | 12.30 |
| ff_hot | 10.61 | 10.61 | 10.61 | 12.71 | 12.54 | 12.54 |

| Corner | (a) C fF | (a) G uS | (b) C fF | (b) G uS | (a) p at 100 ns V | (b) p at 100 ns V | (a) npn rise K | (b) npn rise K |
|---|---|---|---|---|---|---|---|---|
| tt | 205.6 | 962 | 236.3 | 958 | 1.22 | 0.93 | 70 | 245 |
| ss_hot | 227.3 | 991 | 259.2 | 912 | 1.24 | 0.94 | 83 | 253 |
| ss_cold | 207.8 | 933 | 234.2 | 925 | 1.29 | 1.01 | 83 | 277 |
| ff_cold | 184.3 | 956 | 213.8 | 1022 | 1.21 | 0.94 | 56 | 231 |
| ff_hot | 201.6 | 1006 | 236.9 | 1010 | 1.17 | 0.86 | 60 | 209 |

Wiring (a) latches. p stays at 1.2 V after the cut, fed by the pnp's collector, and the anode does
not move. Its 10.3 to 11.8 V is the pnp's own drop. The card gives pnpMPA 700 ohm of base
resistance for 1 um² of emitter and a knee (ikf) of 0.3 mA per um², so 160 um² carries 2.67 A with
some 1.3 A of base current through 4.4 ohm. The review's 2.38 V (wiring (b), 20 mA held) is not
reproduced at these sizes. A copy of the tt deck that dumped the waveforms read 11.25 V during the
trigger in (b).

Wiring (b) does not latch as an SCR. After the cut the anode rises by about 2 V and n settles near
2.7 V, where the card's collector-base avalanche feeds the npn's base. Two diagnostic copies of the
tt deck (not committed) show this. With selft=0 the state is the same (13.30 V). With the card's
avc1 set to 0 the transient aborted at 24 ns with (b)'s anode still rising, so that run gives no
figure. The npn's thermal node reads 209 to 277 K of rise in (b), far outside the card's fit.

The pad admittance is 184 to 259 fF and about 1 mS at 5.8 GHz. The conductance is R_N's, seen
through the large capacitance of n to vss. It is added to the pad's existing load and would
cost noise figure and S11 in the product.

## Commands

```
export PATH=/work/main/.venv/bin:$PATH
python3 layout/pnpn.py                        # build/gds/pnpn.gds, PCells under $PYTHON_EXE
signoff run signoff/pnpn.toml --only drc,lvs
signoff run signoff/pnpn.toml
signoff sim esd4kv/pnpn.toml pnpn_cut --samples 0 --out build/pnpn
```

## Not run

The kit's KLayout LVS deck was read, not run on the cell, because signoff's LVS of this cell uses
Magic. No extraction (pex) exists, because signoff refuses one with shorted ports, so the bench
runs only on the schematic. No mismatch samples were run. The bench does not sweep the trigger
current, R_N or R_P, and it was not run at larger pnp areas. Neither card is fitted for amperes,
snapback or thermal failure, so the figures are simulations of the cards and not a rating.
