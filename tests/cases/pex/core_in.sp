* small core schematic with the input pair: only its port order is read
.subckt core rfin vdd vss gc g1 g s d vg2 vg1
.ends core
