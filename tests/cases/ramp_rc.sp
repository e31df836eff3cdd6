ramp_rc: test case for the startup post (a 1 us ramp into an RC lag; not the IP)
V1 a 0 pwl(0 0 1u 1)
R1 a b 1k
C1 b 0 0.5n
* The sensed current is negative, so the band must take the final value's magnitude.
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
