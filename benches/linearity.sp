linearity: matchguard two-tone intermodulation at 5.7975 and 5.8025 GHz (one transient)
* Supply and iref ramp as in the function bench. The tones start at 3 us, once the bias has
* settled, at {plow} dBm a tone (available power of the 50 ohm source), and step to {phigh} dBm
* at 3.6 us, where both tones cross zero. Each level is read over 400 ns, two periods of the 5 MHz
* spacing and whole periods of every tone and IM3 product, after 200 ns of settling:
* 3.2 to 3.6 us and 3.8 to 4.2 us. `python3 -m matchguard.linearity two_tone` holds the same
* windows and prints gain_db, iip3_dbm and im3_slope.
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

.param plow=-38 phigh=-33 f1=5.7975e9 f2=5.8025e9 t0=3u tstep=3.6u
* EMF amplitude of a tone: sqrt(8 * 50 ohm * P)
.param alow={sqrt(0.4*pwr(10, plow/10))} ahigh={sqrt(0.4*pwr(10, phigh/10))}
Vsup sup 0 pwl(0 0 1u {vdd})
Xbw  sup vdd bondwire
Iref sup iref pwl(0 0 1u 200u)
Bsrc src 0 V = (time < t0 ? 0 : (time < tstep ? alow : ahigh))
+ * (sin(2*pi*f1*(time - t0)) + sin(2*pi*f2*(time - t0)))
Rs   src rfin_x 50
Cin  rfin_x rfin 100p
Rl   rfout 0 50
Xdut rfin rfout vdd 0 iref matchguard
* Trapezoidal integration (gear damps the tones) at a fixed 4 ps step, so the FFT reads the
* simulator's own points: trtol=1e6 turns off the truncation-error control, which cut about one
* step in seven below 4 ps, and itl4 keeps a slow Newton step from being cut.
.option method=trap reltol=1e-5 trtol=1e6 itl4=100

.control
set num_threads=1
save v(rfout) v(src)
tran 4p 4.2u 3.2u 4p
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(rfout) v(src)
.endc
.end
