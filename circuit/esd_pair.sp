* esd_pair: input ESD diodes of matchguard, at the RF pad.
* Ports: pad vdd vss
* The kit's HBM-rated diodes (pins VDD PAD VSS; each also holds a vss-to-vdd substrate diode).
* The specification names the dantenna / dpantenna junctions; their series resistance gives
* hundreds of volts at 1.3 A (architecture, "ESD diodes: a forced departure", and the design
* note on the antenna junctions), so the pair is built from diodevdd_4kv / diodevss_4kv.
* Their capacitance (about 5*43 + 2*66 = 350 fF) is part of the co-designed input match.
.subckt esd_pair pad vdd vss
* D_T: P+/NWell, pad to vdd; carries the PD and PS pulses. m = 5: 2.08 V at 1.3 A at 25 C and
* 2.12 V at -40 C (single-diode operating point, kit models); m = 4 gives 2.35 V. 43 fF each at
* 1.2 V reverse.
XDT vdd pad vss diodevdd_4kv m=5
* D_B: N+/P-sub, vss to pad; carries the NS and ND pulses. m = 2: 2.95 V at 1.3 A at 25 C and
* 2.98 V at -40 C (budget 3.0 V); m = 3 gives 2.31 V but adds 66 fF at the pad.
XDB vdd pad vss diodevss_4kv m=2
.ends esd_pair
