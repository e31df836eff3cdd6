.subckt esd_pair pad vdd vss
* kit pins VDD PAD VSS
* D_T, 5 x 43 fF: 2.12 V at 1.3 A, -40 C
XDT vdd pad vss diodevdd_4kv m=5
* D_B, 3 x 66 fF: 3.68 V at 2.67 A, -40 C (two drop 4.97 V)
XDB vdd pad vss diodevss_4kv m=3
.ends esd_pair
