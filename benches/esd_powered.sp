esd_powered: the four 1.3 A ESD pulses into the pad of the powered IP, supply behind rsup
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

* one pulse a run, 5 us after the supply ramp; a positive ipd or ind returns through the vdd pin
.param rsup=5 ips=0 ins=0 ipd=0 ind=0
Vsup src 0 pwl(0 0 1u {vdd})
Rsup src sup {max(rsup, 1m)}
Xbw  sup vdd bondwire
* bench reference: 4.9 kohm sets about 100 uA at 1.2 V
XMP1 pg pg src src sg13_lv_pmos w=8u l=0.5u ng=2
XMP2 iref pg src src sg13_lv_pmos w=8u l=0.5u ng=2
RSET pg 0 4.9k
Rl   rfout 0 50
Xdut pad rfout vdd 0 iref matchguard
Ivss 0 pad pulse(0 {ips-ins} 5u 10n 10n 100n 1)
Ivdd sup pad pulse(0 {ipd-ind} 5u 10n 10n 100n 1)

.control
set num_threads=1
save v(vdd) v(pad) v(xdut.g1) v(xdut.s)

alterparam ips=1.3
reset
tran 0.1n 5.4u 0 0.2n
let w = time gt 4.99e-6
let vgs = vecmax(abs(v(xdut.g1) - v(xdut.s))*w)
let rail = vecmax(v(vdd)*w)
let pad = vecmax(abs(v(pad))*w)
set vgs_ps = $&vgs
set rail_ps = $&rail
set pad_ps = $&pad

alterparam ips=0
alterparam ins=0
alterparam ipd=0
alterparam ind=0
alterparam ins=1.3
reset
tran 0.1n 5.4u 0 0.2n
let w = time gt 4.99e-6
let vgs = vecmax(abs(v(xdut.g1) - v(xdut.s))*w)
let rail = vecmax(v(vdd)*w)
let pad = vecmax(abs(v(pad))*w)
set vgs_ns = $&vgs
set rail_ns = $&rail
set pad_ns = $&pad

alterparam ips=0
alterparam ins=0
alterparam ipd=0
alterparam ind=0
alterparam ipd=1.3
reset
tran 0.1n 5.4u 0 0.2n
let w = time gt 4.99e-6
let vgs = vecmax(abs(v(xdut.g1) - v(xdut.s))*w)
let rail = vecmax(v(vdd)*w)
let pad = vecmax(abs(v(pad))*w)
set vgs_pd = $&vgs
set rail_pd = $&rail
set pad_pd = $&pad

alterparam ips=0
alterparam ins=0
alterparam ipd=0
alterparam ind=0
alterparam ind=1.3
reset
tran 0.1n 5.4u 0 0.2n
let w = time gt 4.99e-6
let vgs = vecmax(abs(v(xdut.g1) - v(xdut.s))*w)
let rail = vecmax(v(vdd)*w)
let pad = vecmax(abs(v(pad))*w)
set vgs_nd = $&vgs
set rail_nd = $&rail
set pad_nd = $&pad

* M1's gate to source, the rail and the pad, over each pulse and its falling edge
echo "vgs_ps_v = $vgs_ps"
echo "rail_ps_v = $rail_ps"
echo "pad_ps_v = $pad_ps"
echo "vgs_ns_v = $vgs_ns"
echo "rail_ns_v = $rail_ns"
echo "pad_ns_v = $pad_ns"
echo "vgs_pd_v = $vgs_pd"
echo "rail_pd_v = $rail_pd"
echo "pad_pd_v = $pad_pd"
echo "vgs_nd_v = $vgs_nd"
echo "rail_nd_v = $rail_nd"
echo "pad_nd_v = $pad_nd"
.endc
.end
