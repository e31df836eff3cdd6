ramp_rc: test case for the startup post (a 1 us ramp into an RC lag; not the IP)
* The sensed current is -v(b)/1 Meg (negative, so the band must use the final value's magnitude).
* Thevenin: Rth = 1k || 1Meg, tau = Rth * 0.5 nF = 0.4995 us. After the ramp (T = 1 us) the lag
* decays as (tau/T)(1 - exp(-T/tau)) exp(-(t - T)/tau): settle = T + tau ln(100 (tau/T)(1 - exp(-T/tau))).
* Writes startup_ok/startup.txt (12 us) and startup_short/startup.txt (8 us, too short).
* Run from tests/cases: ngspice -b ramp_rc.sp
V1 a 0 pwl(0 0 1u 1)
R1 a b 1k
C1 b 0 0.5n
Vs c b 0
R2 c 0 1meg
.control
set num_threads=1
tran 20n 12u 0 20n
wrdata startup_ok/startup.txt i(Vs)
tran 20n 8u 0 20n
wrdata startup_short/startup.txt i(Vs)
.endc
.end
