rf_max: the largest 5.8 GHz input power before M1's or M2's terminal voltages reach the sg13_lv rating
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

* powered = 0 leaves iref open (1 Gohm), as in a receiver powered down while its transmitter sends
.param fin=5.8e9 powered=1
* tone ramp, linear in dB
.param pstart=-35 pstop=12 tramp=102n
.csparam pstart={pstart} pstop={pstop} tramp={tramp}
Vsup  sup 0 {vdd}
Xbw   sup vdd bondwire
Iref  sup iref {200u*powered}
Riref iref 0 1G
* Available power of a 50 ohm source, swept from pstart to pstop dBm. The source is DC coupled, so
* the pad stays at the 0 V that Rpd gives it, where a coupling cap would settle over microseconds.
Bsrc  src 0 V = sqrt(0.4*pwr(10, (pstart + (pstop - pstart)*min(time/tramp, 1))/10)) * sin(2*pi*fin*time)
Rs    src rfin 50
Rl    rfout 0 50
Xdut  rfin rfout vdd 0 iref matchguard
* Trapezoidal, since gear damps the tone, at a 3 ps step (57 points a period): M2's gate-drain
* voltage grows by about 10 mV/dB at ff, so a peak sampled 0.4% low at 5 ps read 0.4 dB high.
* reltol is eased to 1e-3 so that the 3 ps cap alone sets the step.
.option method=trap reltol=1e-3

.control
set num_threads=1
* rating of sg13_lv across any two terminals
set rating = 1.65
let rate = (pstop - pstart)/tramp
let period = 1/5.8e9
let t10 = (10 - pstart)/rate

* M1 is g1_f s_f xc_f, M2 vg2_f xc_f d_f, bulk at vss (node 0). These are the extraction's own
* finger nodes behind the strap resistors, because the cascode node xc_f is no port of core: the
* deck runs on the extracted core only.
* One sweep a state. Each pair's power is read where it first reaches the rating, and the figures
* take the lowest over every pair (all) and over the pairs across the gate oxide (gs, gd, gb).
* M2's drain swings above the rail, so its drain to vss can reach the rating long before an oxide
* pair does.
foreach on 1 0
  if $on = 1
    set tag = powered
  else
    set tag = noiref
  end
  alterparam powered = $on
  reset
  save v(xdut.xcore.g1_f) v(xdut.xcore.s_f) v(xdut.xcore.xc_f) v(xdut.xcore.vg2_f) v(xdut.xcore.d_f)
  tran 3p $&tramp 0 3p

  let g1 = v(xdut.xcore.g1_f)
  let s1 = v(xdut.xcore.s_f)
  let x = v(xdut.xcore.xc_f)
  let g2 = v(xdut.xcore.vg2_f)
  let d2 = v(xdut.xcore.d_f)
  let m1gs = abs(g1 - s1)
  let m1gd = abs(g1 - x)
  let m1ds = abs(x - s1)
  let m1gb = abs(g1)
  let m1db = abs(x)
  let m1sb = abs(s1)
  let m2gs = abs(g2 - x)
  let m2gd = abs(g2 - d2)
  let m2ds = abs(d2 - x)
  let m2gb = abs(g2)
  let m2db = abs(d2)
  * M2's source is M1's drain
  let m2sb = m1db

  * first time over the rating; a pair that never reaches it lands 1 s past the end
  let pall = pstop + 1
  let pox = pall
  set crossed = ""
  foreach pair m1gs m1gd m1ds m1gb m1db m1sb m2gs m2gd m2ds m2gb m2db m2sb
    let tx = vecmin(time + ($pair lt $rating))
    let px = pstart + rate*tx
    if px < pstop
      set crossed = "$crossed $pair $&px"
    else
      set crossed = "$crossed $pair none"
    end
    if px < pall
      let pall = px
      let tall = tx
    end
    set oxide = 0
    foreach oxpair m1gs m1gd m1gb m2gs m2gd m2gb
      if $pair eq $oxpair
        set oxide = 1
      end
    end
    if $oxide = 1
      if px < pox
        let pox = px
        let tox = tx
      end
    end
  end
  echo "rf_max $tag power (dBm) at which each pair reaches $rating V:$crossed"

  * Neither search may end at a sweep's end: a crossing at the first point means the rating is
  * already broken at pstart. Either names a missing vector, so that ngspice's error voids the run.
  let found = (pall gt pstart + 0.1) * (pall lt pstop) * (pox gt pstart + 0.1) * (pox lt pstop)
  if found = 0
    echo "rf_max $tag: the rating is not crossed inside the sweep"
    let rf_max_search_unbracketed = rf_max_no_crossing
    break
  else
    * each device's largest pair over one period at the crossings and at +10 dBm
    let m1 = m1gs
    foreach pair m1gd m1ds m1gb m1db m1sb
      let m1 = (m1 + $pair + abs(m1 - $pair))/2
    end
    let m2 = m2gs
    foreach pair m2gd m2ds m2gb m2db m2sb
      let m2 = (m2 + $pair + abs(m2 - $pair))/2
    end
    foreach at tall tox t10
      let win = (time gt $at - period/2) * (time lt $at + period/2)
      let m1_$at = vecmax(m1*win)
      let m2_$at = vecmax(m2*win)
    end

    echo "{$tag}_pmax_dbm = $&pall"
    echo "{$tag}_m1_v = $&m1_tall"
    echo "{$tag}_m2_v = $&m2_tall"
    echo "{$tag}_m1_10dbm_v = $&m1_t10"
    echo "{$tag}_m2_10dbm_v = $&m2_t10"
    echo "{$tag}_oxide_pmax_dbm = $&pox"
    echo "{$tag}_oxide_m1_v = $&m1_tox"
    echo "{$tag}_oxide_m2_v = $&m2_tox"
  end
  destroy all
end
.endc
.end
