startup: M1's bias current settles after a 1 us supply ramp
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

Vsup sup 0 pwl(0 0 1u {vdd})
Xbw  sup vdd bondwire
* The reference is a pMOS mirror on the ramping supply, because an ideal source would drive iref
* far above the rail while the supply is low.
XMP1 pg pg sup sup sg13_lv_pmos w=8u l=0.5u ng=2
XMP2 iref pg sup sup sg13_lv_pmos w=8u l=0.5u ng=2
* about 200 uA at 1.2 V
RSET pg 0 1.2k
Rs   rfin 0 50
Rl   rfout 0 50
Xdut rfin rfout vdd 0 iref matchguard

.control
set num_threads=1
* M1's current through LS's sense source: a device probe would not survive extraction
save v(vdd) i(v.xdut.xls.vsense)
tran 2n 12u 0 5n
let ils = i(v.xdut.xls.vsense)
wrdata startup.txt ils
.endc
.end
