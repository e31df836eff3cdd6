* coil: lumped model of an off-core spiral or bond coil, Q = 10 at 5.8 GHz.
* A model, not drawn: the specification puts the coils outside the drawn core.
* Ports: a b. Parameter l (henry).
* Vsense is a 0 V source in series, so a bench reads the coil current as
* i(v.<path>.vsense) (the startup bench reads M1's current through LS this way).
.subckt coil a b l=1n
Vsense a n1 0
L1 n1 n2 {l}
* series loss for Q = omega*L/R = 10 at 5.8 GHz
R1 n2 b {2*3.14159265358979*5.8e9*l/10}
.ends coil
