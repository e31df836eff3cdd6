.subckt m1 d g1 s vss
XM1 d g1 s vss sg13_lv_nmos w=219.6u l=0.13u ng=120 rfmode=0
.ends m1
