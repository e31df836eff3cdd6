esd_antenna_junction: dpantenna and dantenna junctions against the kit's ESD diodes under 1.3 A

* The antenna subcircuits take no multiplier, so every finger is an instance of its own.
* 13 fingers of 0.8 x 30 um: D_T's capacitance at 1 MHz
.subckt dp13 a c
XP01 a c dpantenna w=0.8u l=30u
XP02 a c dpantenna w=0.8u l=30u
XP03 a c dpantenna w=0.8u l=30u
XP04 a c dpantenna w=0.8u l=30u
XP05 a c dpantenna w=0.8u l=30u
XP06 a c dpantenna w=0.8u l=30u
XP07 a c dpantenna w=0.8u l=30u
XP08 a c dpantenna w=0.8u l=30u
XP09 a c dpantenna w=0.8u l=30u
XP10 a c dpantenna w=0.8u l=30u
XP11 a c dpantenna w=0.8u l=30u
XP12 a c dpantenna w=0.8u l=30u
XP13 a c dpantenna w=0.8u l=30u
.ends dp13
* 6 fingers of 0.8 x 30 um: D_B's capacitance at 1 MHz
.subckt dn6 a c
XN01 a c dantenna w=0.8u l=30u
XN02 a c dantenna w=0.8u l=30u
XN03 a c dantenna w=0.8u l=30u
XN04 a c dantenna w=0.8u l=30u
XN05 a c dantenna w=0.8u l=30u
XN06 a c dantenna w=0.8u l=30u
.ends dn6

* capacitance at 1 MHz, top pair at {vdd} reverse
Vsp  csp 0 dc 0 ac 1
Xcp  csp rvdd dp13
Vst  cst 0 dc 0 ac 1
Xct  rvdd cst 0 diodevdd_4kv m=5
Vsn  csn 0 dc 0 ac 1
Xcn  0 csn dn6
Vsb  csb 0 dc 0 ac 1
Xcb  0 csb 0 diodevss_4kv m=2
Vrv  rvdd 0 {vdd}

* 1.3 A pulses, one source a junction: top pair positive (PD), bottom pair negative (NS)
Ip   0 pp  pulse(0 1.3 0 10n 10n 100n 1)
Xpp  pp 0 dp13
It   0 pt  pulse(0 1.3 0 10n 10n 100n 1)
Xpt  0 pt 0 diodevdd_4kv m=5
In   0 pn  pulse(0 -1.3 0 10n 10n 100n 1)
Xpn  0 pn dn6
Ib   0 pb  pulse(0 -1.3 0 10n 10n 100n 1)
Xpb  0 pb 0 diodevss_4kv m=2

.control
set num_threads=1
ac lin 1 1e6 1e6
* C = -Im(I)/omega: a capacitive load gives Im(I) < 0 in the source
let w = 2*pi*1e6
let dpantenna_c = -1e15*imag(i(Vsp))/w
let diodevdd_c = -1e15*imag(i(Vst))/w
let dantenna_c = -1e15*imag(i(Vsn))/w
let diodevss_c = -1e15*imag(i(Vsb))/w

* peak pad voltage
tran 0.05n 300n
let dpantenna_pk = vecmax(abs(v(pp)))
let diodevdd_pk = vecmax(abs(v(pt)))
let dantenna_pk = vecmax(abs(v(pn)))
let diodevss_pk = vecmax(abs(v(pb)))
echo "dpantenna_v = $&dpantenna_pk"
echo "dantenna_v = $&dantenna_pk"
echo "diodevdd_v = $&diodevdd_pk"
echo "diodevss_v = $&diodevss_pk"
echo "dpantenna_ff = $&ac1.dpantenna_c"
echo "dantenna_ff = $&ac1.dantenna_c"
echo "diodevdd_ff = $&ac1.diodevdd_c"
echo "diodevss_ff = $&ac1.diodevss_c"
.endc
.end
