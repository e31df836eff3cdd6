* kpex capacitance netlist of a small core with the input pair: two M1 fingers, one M2 finger,
* the replica's two fingers and Cdc
.SUBCKT core vss gc rfin vdd g1 g s d vg2 vg1
X$1 vdd rfin vss diodevdd_4kv m=1
X$2 vdd rfin vss diodevss_4kv m=1
X$3 vdd gc vss vss sg13_lv_nmos w=5e-06 l=1.3e-07
X$10 \$11 g1 s vss sg13_lv_nmos w=1.83e-06 l=1.3e-07 as=3.477e-13
X$11 s g1 \$11 vss sg13_lv_nmos w=1.83e-06 l=1.3e-07 as=3.477e-13
X$12 d vg2 \$11 vss sg13_lv_nmos w=2.5e-06 l=1.3e-07
X$13 \$20 vg1 \$21 vss sg13_lv_nmos w=1.83e-06 l=1.3e-07
X$14 \$20 vg1 \$21 vss sg13_lv_nmos w=1.83e-06 l=1.3e-07
X$15 g1 g cap_cmim w=7e-05 l=7e-05 m=1
Cext_1 vdd vss 375.8f
Cext_3 \$11 vss 12.5f
Cext_4 g vss 40f
.ENDS core
