esd_antenna_junction: the specification's dantenna / dpantenna junctions under the 1.3 A pulse
* Design-review finding F0. The specification names the kit's dantenna and dpantenna junctions
* for the input ESD pair; the pair is built from diodevdd_4kv / diodevss_4kv instead. This bench
* keeps the named junctions' figure: each is sized to the capacitance that the pair puts at the
* pad and driven, alone, by the ESD bench's pulse (1.3 A, 10 ns rise, 100 ns flat, 10 ns fall).
* No row judges these figures; they are printed for the record (design note esd-antenna-junctions).
*
* Sizing by junction capacitance, taken at 1 MHz (at 5.8 GHz the antenna junctions' own series
* resistance hides most of their capacitance), pad at 0 V DC with vdd at {vdd}:
*   top    (pad to vdd, {vdd} reverse): 5 x diodevdd_4kv (the pair's D_T, 43 fF each)  against
*          13 dpantenna fingers of 0.8 x 30 um (P+ / NWell, anode at the pad; 16 fF each at tt)
*   bottom (vss to pad, 0 V):           2 x diodevss_4kv (the pair's D_B, 66 fF each)  against
*          6 dantenna fingers of 0.8 x 30 um (P-sub / N+, cathode at the pad; 24 fF each at tt)
* Fingers are separate instances: the antenna subcircuits take no multiplier.
* Transient: the top junctions take a positive pulse into the pad with vdd at 0 V (mode PD), the
* bottom ones a negative pulse with vss at 0 V (mode NS). Each junction has its own source.
* Figures: dpantenna_v, dantenna_v, diodevdd_v, diodevss_v: max |v(pad)| over 0 to 300 ns (V);
* dpantenna_ff, dantenna_ff, diodevdd_ff, diodevss_ff: small-signal capacitance at 1 MHz (fF).

.subckt dp13 a c
* 13 dpantenna fingers, anode a (P+), cathode c (NWell)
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
.subckt dn6 a c
* 6 dantenna fingers, anode a (P-sub), cathode c (N+)
XN01 a c dantenna w=0.8u l=30u
XN02 a c dantenna w=0.8u l=30u
XN03 a c dantenna w=0.8u l=30u
XN04 a c dantenna w=0.8u l=30u
XN05 a c dantenna w=0.8u l=30u
XN06 a c dantenna w=0.8u l=30u
.ends dn6

* ---- small-signal capacitance: a 0 V DC source with 1 V AC at each pad ----
Vsp  csp 0 dc 0 ac 1
Xcp  csp rvdd dp13
Vst  cst 0 dc 0 ac 1
Xct  rvdd cst 0 diodevdd_4kv m=5
Vsn  csn 0 dc 0 ac 1
Xcn  0 csn dn6
Vsb  csb 0 dc 0 ac 1
Xcb  0 csb 0 diodevss_4kv m=2
Vrv  rvdd 0 {vdd}

* ---- 1.3 A pulses, one source a junction; the rail of each at 0 V ----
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
* C = -Im(I)/omega: the source current flows into the + node, so a capacitive load gives Im(I) < 0
let w = 2*pi*1e6
let dpantenna_c = -1e15*imag(i(Vsp))/w
let diodevdd_c = -1e15*imag(i(Vst))/w
let dantenna_c = -1e15*imag(i(Vsn))/w
let diodevss_c = -1e15*imag(i(Vsb))/w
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
