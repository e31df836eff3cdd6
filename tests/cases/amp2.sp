amp2: test two-port for the sp post case (a transconductor with feedback; not the IP)
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
Rin in 0 60
Cin in 0 0.3p
G1 out 0 in 0 0.08
Rout out 0 200
Cout out 0 0.2p
Cf in out 10f
* a series-resonant feedback arm (1.52 GHz) puts K's minimum inside the 0.5 to 3 GHz sweep
Lf in nf1 10n
Cfs nf1 nf2 1.1p
Rf nf2 out 30
.csparam Rbase=50
.control
set num_threads=1
sp dec 20 1e8 2.3e10
wrs2p sp_ok.sp_dec.s2p
wrs2p sp_no_edge.sp_dec.s2p
sp lin 26 0.5e9 3e9
wrs2p sp_ok.sp_fine.s2p
wrs2p sp_no_edge.sp_fine.s2p
wrs2p sp_short.sp_fine.s2p
sp lin 11 5.7e9 5.9e9
wrs2p sp_ok.sp_band.s2p
wrs2p sp_short.sp_band.s2p
sp lin 10 5.7e9 5.88e9
wrs2p sp_no_edge.sp_band.s2p
sp dec 20 1e8 2e10
wrs2p sp_short.sp_dec.s2p
.endc
.end
