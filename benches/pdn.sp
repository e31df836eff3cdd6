pdn: matchguard supply network, abs(Z(vdd)) and abs(v(vdd)/v(d)) from 0.1 to 20 GHz
* Design-review F1: the bond wire and the die's rail capacitance must not ring. The whole IP is
* biased (bench supply through the 1 nH bond wire, bench iref, 50 ohm source and load). Two
* small-signal runs on one grid, dec 200 from 0.1 GHz to 20.18 GHz (the first point past 20 GHz,
* as in the sp bench):
*  1. Iz, a 1 A AC bench current into the die's vdd: v(vdd) is Z(vdd) as the die sees it
*     (bond wire to the ideal supply, decap, clamp, D_T, the core through vddc).
*  2. Id, a 1 A AC bench current into the drain node xdut.d (the top's net d, M2's drain and
*     LD's lower end, named through the instance): abs(v(vdd)/v(xdut.d)) is how much of the
*     drain swing reaches the pad rail through LD, the core-rail bank and the rail filter. It
*     does not depend on the injected level or on the drain's own load, only on the network
*     from d to vdd.
* Prints zvdd_max_ohm and its frequency zvdd_max_ghz, and vdd_over_d_max (no row; budgets
* abs(Z(vdd)) <= 15 ohm, ratio <= 0.1).
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

Vsup sup 0 {vdd}
Xbw  sup vdd bondwire
Iref sup iref 200u
* 50 ohm source (no drive), AC coupled so the pad keeps its own DC; 50 ohm load straight on
* rfout, which the DUT's Cout already blocks (a bench cap there would leave rfout floating)
Rs   rfin_x 0 50
Cin  rfin_x rfin 100n
Rl   rfout 0 50
Xdut rfin rfout vdd 0 iref matchguard
* bench injections: both DC 0, their AC magnitudes set by the control block
Iz   0 vdd dc 0 ac 1
Id   0 xdut.d dc 0 ac 0

.control
set num_threads=1
save vdd xdut.d
* run 1: Z(vdd)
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
* keep run 1's figures in shell variables: run 2 opens a new plot
set zs = "$&zmax"
set zf = "$&zghz"
* run 2: drain injection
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
