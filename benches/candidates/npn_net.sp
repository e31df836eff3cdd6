* direct path, npn_m devices of Nx = 10 and a chain of chain stages (0 leaves the base on rb alone)
.subckt esd4kv_npn pad vss
Vc  pad c 0
XQ  c b vss vss npn13G2 Nx=10 m={npn_m}
* rb of rb_sq squares, 4 (about 1.1 kohm) or 20 (5.3 kohm)
XRB b vss vss rppd w=1u l={rb_sq*1e-6} b=0

* Every stage is the kit's smallest ESD diode, p+ in its own n-well. The wells sit up the chain,
* so their substrate diodes stay reversed.
Vch pad t0 0
.if (chain == 1)
XT1 b  t0 vss diodevdd_2kv
.elseif (chain == 2)
XT1 t1 t0 vss diodevdd_2kv
XT2 b  t1 vss diodevdd_2kv
.elseif (chain == 3)
XT1 t1 t0 vss diodevdd_2kv
XT2 t2 t1 vss diodevdd_2kv
XT3 b  t2 vss diodevdd_2kv
.elseif (chain == 4)
XT1 t1 t0 vss diodevdd_2kv
XT2 t2 t1 vss diodevdd_2kv
XT3 t3 t2 vss diodevdd_2kv
XT4 b  t3 vss diodevdd_2kv
.endif
.ends esd4kv_npn
