atten6: test case for the noise post (a matched 6 dB resistive pi; not the IP)
* every resistor at 290 K, the load noiseless
.temp 16.85
Vin src 0 dc 0 ac 1
Rs src in 50
R1 in 0 150.48
R2 in out 37.35
R3 out 0 150.48
Rl out 0 50 noisy=0
.control
set num_threads=1
noise v(out) Vin lin 3 5.7e9 5.9e9
setplot noise1
wrdata noise_ok/noise.txt inoise_spectrum
.endc
.end
