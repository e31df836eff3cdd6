esd_powered: the four ESD pulses of ipk (1.3 A locked, 2.67 A for 4 kV HBM) into the pad of the powered IP, supply behind rsup
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

* one pulse a run, 5 us after the supply ramp, chosen by the mode flags; pd and nd return through the vdd pin
.param rsup=5 ipk=1.3 mps=0 mns=0 mpd=0 mnd=0
Vsup src 0 pwl(0 0 1u {vdd})
Rsup src sup {max(rsup, 1m)}
Xbw  sup vdd bondwire
* bench reference: 4.9 kohm sets about 100 uA at 1.2 V
XMP1 pg pg src src sg13_lv_pmos w=8u l=0.5u ng=2
XMP2 iref pg src src sg13_lv_pmos w=8u l=0.5u ng=2
RSET pg 0 4.9k
Rl   rfout 0 50
Xdut pad rfout vdd 0 iref matchguard
Ivss 0 pad pulse(0 {ipk*(mps-mns)} 5u 10n 10n 100n 1)
Ivdd sup pad pulse(0 {ipk*(mpd-mnd)} 5u 10n 10n 100n 1)

.control
set num_threads=1
save v(vdd) v(pad) v(xdut.g1) v(xdut.s)

alterparam mps=1
reset
tran 0.1n 5.4u 0 0.2n
let w = time gt 4.99e-6
let vgs = vecmax(abs(v(xdut.g1) - v(xdut.s))*w)
let rail = vecmax(v(vdd)*w)
let pad = vecmax(abs(v(pad))*w)
set vgs_ps = $&vgs
set rail_ps = $&rail
set pad_ps = $&pad

alterparam mps=0
alterparam mns=0
alterparam mpd=0
alterparam mnd=0
alterparam mns=1
reset
tran 0.1n 5.4u 0 0.2n
let w = time gt 4.99e-6
let vgs = vecmax(abs(v(xdut.g1) - v(xdut.s))*w)
let rail = vecmax(v(vdd)*w)
let pad = vecmax(abs(v(pad))*w)
set vgs_ns = $&vgs
set rail_ns = $&rail
set pad_ns = $&pad

alterparam mps=0
alterparam mns=0
alterparam mpd=0
alterparam mnd=0
alterparam mpd=1
reset
tran 0.1n 5.4u 0 0.2n
let w = time gt 4.99e-6
let vgs = vecmax(abs(v(xdut.g1) - v(xdut.s))*w)
let rail = vecmax(v(vdd)*w)
let pad = vecmax(abs(v(pad))*w)
set vgs_pd = $&vgs
set rail_pd = $&rail
set pad_pd = $&pad

alterparam mps=0
alterparam mns=0
alterparam mpd=0
alterparam mnd=0
alterparam mnd=1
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
