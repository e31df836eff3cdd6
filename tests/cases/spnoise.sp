spnoise: a reactive two-port with gain at 85 C, written as the touchstone bench writes
.temp 85
R1 in a 30
C1 a 0 0.3p
R2 a 0 200
G1 out 0 a 0 0.05
R3 a out 2k
Ro out 0 300
Vp1 in 0 dc 0 ac 1 portnum 1 z0 50
Vp2 out 0 dc 0 ac 1 portnum 2 z0 50
.control
set num_threads=1
sp lin 5 5.6e9 6e9 1
set wr_singlescale
set wr_vecnames
wrdata touchstone.txt S_1_1 S_1_2 S_2_1 S_2_2 NFmin Rn SOpt
wrdata nf.txt NF
.endc
.end
