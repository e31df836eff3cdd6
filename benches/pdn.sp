pdn: matchguard supply network, abs(Z(vdd)) and abs(v(vdd)/v(d)) from 0.1 to 20 GHz
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

Vsup sup 0 {vdd}
Xbw  sup vdd bondwire
Iref sup iref 200u
* 50 ohm source, AC coupled; the load sits on rfout, which Cout already blocks
Rs   rfin_x 0 50
Cin  rfin_x rfin 100n
Rl   rfout 0 50
Xdut rfin rfout vdd 0 iref matchguard
* bench injections, AC magnitudes set in the control block
Iz   0 vdd dc 0 ac 1
Id   0 xdut.d dc 0 ac 0

.control
set num_threads=1
save vdd xdut.d

* Z(vdd), 1 A into the die's vdd
ac dec 200 1e8 2.03e10
let zm = mag(v(vdd))
let zmax = vecmax(zm)
let fr = frequency
let n = length(zm)
let k = 0
let fz = 0
while k < n
  if zm[k] >= zmax
    let fz = real(fr[k])
  end
  let k = k + 1
end
let zghz = fz/1e9
* kept in shell variables, since the next run opens a new plot
set zs = "$&zmax"
set zf = "$&zghz"

* drain swing that reaches vdd, 1 A into d
alter iz acmag=0
alter id acmag=1
ac dec 200 1e8 2.03e10
let rm = mag(v(vdd)/v(xdut.d))
let rmax = vecmax(rm)
echo "zvdd_max_ohm = $zs"
echo "zvdd_max_ghz = $zf"
echo "vdd_over_d_max = $&rmax"
.endc
.end
