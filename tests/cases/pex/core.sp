* small core schematic: only its port order is read
.subckt core rfin vdd vss gc g1
.ends core
