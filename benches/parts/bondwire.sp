.subckt bondwire a b
L1 a n1 1n
R1 n1 b 0.1
.ends bondwire
