* bondwire: bench part between the bench supply and the die's vdd pad.
* 1 nH in series with 0.1 ohm, as the architecture's bench definition gives it.
.subckt bondwire a b
L1 a n1 1n
R1 n1 b 0.1
.ends bondwire
