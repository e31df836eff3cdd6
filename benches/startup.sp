startup: M1's bias current settles after a 1 us supply ramp (design-review F7)
* Supply 0 to {vdd} in 1 us through the 1 nH bond wire. The reference current comes from a
* bench sg13_lv_pmos mirror on the ramping supply (not an ideal source, which would drive the
* iref node far above the rail while the supply is low): MP1 is diode-connected, set by RSET to
* about 200 uA at 1.2 V; MP2 mirrors it into iref. The mirror follows the supply, as a real
* reference does while its rail rises.
* M1's current is read through the 0 V sense source in the LS coil model (no device probe, which
* extraction would rename). The run is 12 us; `python3 -m matchguard.post startup` takes the final
* value as the mean over the last 1 us and prints settle_us: the last time the current is outside
* +/-1% of it, counted from the ramp's start. It prints nothing if the run ended early.
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

Vsup sup 0 pwl(0 0 1u {vdd})
Xbw  sup vdd bondwire
* bench reference: 1.2 kohm sets about 200 uA at 1.2 V
XMP1 pg pg sup sup sg13_lv_pmos w=8u l=0.5u ng=2
XMP2 iref pg sup sup sg13_lv_pmos w=8u l=0.5u ng=2
RSET pg 0 1.2k
Rs   rfin 0 50
Rl   rfout 0 50
Xdut rfin rfout vdd 0 iref matchguard

.control
set num_threads=1
save v(vdd) i(v.xdut.xls.vsense)
tran 2n 12u 0 5n
let ils = i(v.xdut.xls.vsense)
wrdata startup.txt ils
let ifin = mean(ils)
.endc
.end
