hbm_repeat: a second 2 kV HBM discharge 20 us after the first, vss at 0 V, vdd floating
.include ../circuit/matchguard.sp

Xdut pad rfout vddn vssn iref matchguard
* The steps start at 1 ns, since a step at t = 0 stalls the first time step (ss_hot).
* A second 2 kV step recharges the network, as a tester does.
Vhbm hv 0 pwl(0 0 1n 0 3n 2k 20u 2k 20.002u 4k)
Chbm hv h1 100p
Rhbm h1 h2 1.5k
Lhbm h2 pad 7.5u
Vvss vssn 0 0
Rvdd vddn 0 1G
Rout rfout 0 1G
Riref iref 0 1G

.save v(vddn)
.control
set num_threads=1
tran 0.2n 22u 0 1n
* floating rail, 19 to 22 us
let n = length(time)
let k = vecmax((time lt 19e-6) * vector(n))
let second = abs(v(vddn)[k,n-1])
let rail_peak = vecmax(second)
echo "rail_peak_v = $&rail_peak"
.endc
.end
