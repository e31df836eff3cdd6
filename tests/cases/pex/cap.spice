* kpex capacitance netlist of a small core: two ESD cells, two clamp fingers, one MOS, one MIM
.SUBCKT diodevdd_4kv VDD PAD VSS
.ENDS diodevdd_4kv
.SUBCKT core vss gc rfin vdd g1
X$1 vdd rfin vss diodevdd_4kv m=1
X$2 vdd rfin vss diodevss_4kv m=1
X$3 vdd gc vss vss sg13_lv_nmos w=5e-06 l=1.3e-07 as=1.7e-12
+ ad=9.5e-13 ps=1.068e-05 pd=5.38e-06
X$4 vss gc vdd vss sg13_lv_nmos w=5e-06 l=1.3e-07
X$7 \$8 gc \$9 vss sg13_lv_nmos w=4e-06 l=1.3e-07
X$5 \$7 g1 vss vss sg13_lv_nmos w=3.66e-06 l=1.3e-07 pre_layout=1
C$6 g1 vss cap_cmim w=20u l=20u
Cext_1 vdd vss 375.8f
Cext_2 rfin vss 74.9f
.ENDS core
