pnpn_cut: PNPN of pnpMPA and npn13G2 with its trigger cut at 20 ns, 2.67 A into the anode, vss at 0 V
* 80 pnpMPA as one instance of 80 times the card's own a, p, ac and pc; 36 npn13G2 at Nx = 10
* R_N and R_P are rppd, about 1 kohm each

* (a) p a node of its own, as the PNPN is named
.subckt pnpn_named anode n p vss
XQP p n anode pnpMPA a=160p p=480u ac=1066.4p pc=1171.2u
XQN n p vss vss npn13G2 Nx=10 m=36
XRN anode n vss rppd w=1u l=3.3u
XRP p vss vss rppd w=1u l=3.3u
.ends pnpn_named

* (b) the pnp's collector on vss, as the kit's LVS extracts it
.subckt pnpn_extracted anode n p vss
XQP vss n anode pnpMPA a=160p p=480u ac=1066.4p pc=1171.2u
XQN n p vss vss npn13G2 Nx=10 m=36
XRN anode n vss rppd w=1u l=3.3u
XRP p vss vss rppd w=1u l=3.3u
.ends pnpn_extracted

* discharge, and the trigger into p for the first 20 ns
Xa anode_a n_a p_a 0 pnpn_named
Xb anode_b n_b p_b 0 pnpn_extracted
Iesd_a 0 anode_a pulse(0 2.67 0 10n 10n 100n 1)
Iesd_b 0 anode_b pulse(0 2.67 0 10n 10n 100n 1)
Itrig_a 0 p_a pwl(0 0 1n 20m 20n 20m 21n 0)
Itrig_b 0 p_b pwl(0 0 1n 20m 20n 20m 21n 0)

* the pad's view: anode at 0 V DC
Xac_a pad_a nac_a pac_a 0 pnpn_named
Xac_b pad_b nac_b pac_b 0 pnpn_extracted
Vpad_a pad_a 0 dc 0 ac 1
Vpad_b pad_b 0 dc 0 ac 1

.save v(anode_a) v(anode_b) v(p_a) v(p_b) v(n_a) v(n_b) v(xa.xqn.t) v(xb.xqn.t) i(vpad_a) i(vpad_b)
.control
set num_threads=1
ac lin 1 5.8g 5.8g
let y_a = -i(vpad_a)
let y_b = -i(vpad_b)
let c_a_ff = 1e15*imag(y_a)/(2*pi*5.8e9)
let g_a_us = 1e6*real(y_a)
let c_b_ff = 1e15*imag(y_b)/(2*pi*5.8e9)
let g_b_us = 1e6*real(y_b)
echo "named_pad_c_ff = $&c_a_ff"
echo "named_pad_g_us = $&g_a_us"
echo "extracted_pad_c_ff = $&c_b_ff"
echo "extracted_pad_g_us = $&g_b_us"

tran 0.05n 130n 0 0.1n
* a failed transient leaves no vectors, so the lets below error and void the run
let peak_a = vecmax(v(anode_a))
let peak_b = vecmax(v(anode_b))
echo "named_peak_v = $&peak_a"
echo "extracted_peak_v = $&peak_b"
meas tran named_at50_v find v(anode_a) at=50n
meas tran named_at100_v find v(anode_a) at=100n
meas tran extracted_at50_v find v(anode_b) at=50n
meas tran extracted_at100_v find v(anode_b) at=100n
* p with the trigger cut: held up only where the pair latches
meas tran named_p_at100_v find v(p_a) at=100n
meas tran extracted_p_at100_v find v(p_b) at=100n
* the npn's own thermal node, in kelvin above the ambient: the card is fitted far below this
meas tran named_npn_rise_k find v(xa.xqn.t) at=100n
meas tran extracted_npn_rise_k find v(xb.xqn.t) at=100n
.endc
.end
