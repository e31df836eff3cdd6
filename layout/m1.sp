* m1: M1 of the cascode alone, for the extraction comparison of layout/m1_compare.py
.subckt m1 d g1 s vss
XM1 d g1 s vss sg13_lv_nmos w=219.6u l=0.13u ng=60 rfmode=0
.ends m1
