* kpex resistance netlist of the small core's input view
.SUBCKT core_input s g1 xc vg2 d sub! g g_cdc
X$1 xc.P0.nSD g1.P0.GatPoly s.P0.nSD sub! sg13_lv_nmos w=1.83e-06 l=1.3e-07
+ as=3.477e-13
X$2 s.P0.nSD g1.P1.GatPoly xc.P0.nSD sub! sg13_lv_nmos w=1.83e-06 l=1.3e-07
+ as=3.477e-13
X$3 d.P0.nSD vg2.P0.GatPoly xc.P1.nSD sub! sg13_lv_nmos w=2.5e-06 l=1.3e-07
Rext_1 g1 g1.$1.TopMetal1 0.2
Rext_2 g1.$1.TopMetal1 g1.$2.Metal3 0.3
Rext_3 g1.$2.Metal3 g1.$3.GatPoly 0.5
Rext_4 g1.$3.GatPoly g1.P0.GatPoly 10
Rext_5 g1.$3.GatPoly g1.P1.GatPoly 20
Rext_6 s s.$1.Metal2 0.1
Rext_7 s.$1.Metal2 s.P0.nSD 0.05
Rext_8 xc xc.$1.Metal2 0.01
Rext_9 xc.$1.Metal2 xc.P0.nSD 0.02
Rext_10 xc.$1.Metal2 xc.P1.nSD 0.03
Rext_11 vg2 vg2.P0.GatPoly 5
Rext_12 d d.P0.nSD 0.4
Rext_13 g g|g_cdc.$1.TopMetal1 0.004
Rext_14 g|g_cdc.$1.TopMetal1 g_cdc 0.006
Rext_15 $99.Metal1 $98.Metal1 1
.ENDS core_input
