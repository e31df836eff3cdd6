.subckt pnpn anode n p cathode sub
* pnp: pins c b e, 0.7 x 2 um emitter
XQP1 p n anode pnpMPA a=1.4p p=5.4u
XQP2 p n anode pnpMPA a=1.4p p=5.4u
* npn: pins c b e bn
XQN1 n p cathode sub npn13G2 Nx=2
XQN2 n p cathode sub npn13G2 Nx=2
.ends pnpn
