.include esd_pair.sp
.include cascode.sp
.include bias.sp
.include clamp.sp

.subckt core rfin g s d rfout vdd vddc vss iref g1 gc vg1 vg2 x y r k f
Xesd   rfin vdd vss esd_pair
Xcas   g s d rfout vg1 vg2 vss g1 cascode
Xbias  iref vg1 vg2 vddc vss bias
Xclamp vdd vss gc x y r k f clamp
.ends core
