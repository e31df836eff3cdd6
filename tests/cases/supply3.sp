supply3: test three-port for the supply post case (1 rfin, 2 rfout, 3 supply; not the IP)
* non-reciprocal, so a transposed S gives another rejection
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
V3 sup 0 dc 0 ac 1 portnum 3 z0 50
Rin in 0 50
G1 out 0 in 0 0.05
Rout out 0 100
Cout out 0 0.2p
Rso sup out 2k
Rsi sup in 5k
Rsup sup 0 60
.control
set num_threads=1
sp lin 5 5.6e9 6.0e9
wrdata supply_ok/supply_s.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
let rej = db(S_2_1) - db(S_2_3)
let rejt = db(S_1_2) - db(S_3_2)
let r2 = rej[2]
let rt2 = rejt[2]
echo "ngspice rejection at 5.8 GHz: $&r2 dB; with S transposed: $&rt2 dB"
sp lin 4 5.6e9 6.0e9
wrdata supply_off_grid/supply_s.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
