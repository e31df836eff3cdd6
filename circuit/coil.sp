.subckt coil a b l=1n
* 0 V sense, read as i(v.<path>.vsense)
Vsense a n1 0
L1 n1 n2 {l}
* Q = 10 at 5.8 GHz
R1 n2 b {2*3.14159265358979*5.8e9*l/10}
.ends coil
