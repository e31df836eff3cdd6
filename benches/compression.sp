compression: matchguard gain against the power of one 5.8 GHz tone (one transient)
* Supply and iref ramp as in the function bench. From 3 us a 5.8 GHz tone climbs from {pfirst}
* dBm (available power of the 50 ohm source) in 1 dB steps, one every 100 ns, for {levels}
* levels. Each step falls on a zero crossing (580 periods), and each level is read over its last
* 40 ns (232 periods). `python3 -m matchguard.linearity compression` holds the same schedule and
* prints gain_db at the first level and p1db_dbm, the input power 1 dB below that gain.
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

.param pfirst=-30 levels=21 fin=5.8e9 t0=3u dwell=100n
.param afirst={sqrt(0.4*pwr(10, pfirst/10))}
Vsup sup 0 pwl(0 0 1u {vdd})
Xbw  sup vdd bondwire
Iref sup iref pwl(0 0 1u 200u)
Bsrc src 0 V = (time < t0 ? 0 : afirst * pwr(10, min(floor((time - t0)/dwell), levels - 1)/20))
+ * sin(2*pi*fin*(time - t0))
Rs   src rfin_x 50
Cin  rfin_x rfin 100p
Rl   rfout 0 50
Xdut rfin rfout vdd 0 iref matchguard
* the two-tone bench's integration: trap at a fixed 4 ps step
.option method=trap reltol=1e-5 trtol=1e6 itl4=100

.control
set num_threads=1
save v(rfout) v(src)
tran 4p 5.1u 3u 4p
set wr_singlescale
set wr_vecnames
wrdata compression.txt v(rfout) v(src)
.endc
.end
