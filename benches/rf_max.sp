rf_max: the largest 5.8 GHz input power before M1's or M2's terminal voltages reach the sg13_lv rating
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

* powered = 0 leaves iref open (1 Gohm), as in a receiver powered down while its transmitter sends
.param pin=10 fin=5.8e9 powered=1
Vsup  sup 0 {vdd}
Xbw   sup vdd bondwire
Iref  sup iref {200u*powered}
Riref iref 0 1G
* Available power pin (dBm) of a 50 ohm source, ramped in over 5 ns. The source is DC coupled, so
* the pad stays at the 0 V that Rpd gives it, where a coupling cap would settle over microseconds.
Bsrc  src 0 V = sqrt(0.4*pwr(10, pin/10)) * min(time/5n, 1) * sin(2*pi*fin*time)
Rs    src rfin 50
Rl    rfout 0 50
Xdut  rfin rfout vdd 0 iref matchguard
* trapezoidal at a 2 ps step, since gear damps the tone
.option method=trap

.control
set num_threads=1
* rating of sg13_lv across any two terminals
set rating = 1.65

* M1 is g1_f s_f xc_f, M2 vg2_f xc_f d_f, bulk at vss (node 0). These are the extraction's own
* finger nodes behind the strap resistors, because the cascode node xc_f is no port of core: the
* deck runs on the extracted core only.
* Two searches in each state: every terminal pair (all), and the pairs across the gate oxide
* alone (gs, gd, gb). M2's drain swings above the rail, so its drain to vss can reach the rating
* long before an oxide pair does.
foreach on 1 0
  if $on = 1
    set tag = powered
  else
    set tag = noiref
  end
  alterparam powered = $on

  * every = 1 takes all pairs, 0 the gate oxide's
  foreach every 1 0
    if $every = 1
      set pairs = all
    else
      set pairs = oxide
    end
    * step 0 at +10 dBm, step 1 at the far end (-40 or +30 dBm), then 9 halvings (0.1 dB).
    * The power printed is the last step below the rating.
    set k = 0
    set far = -40
    set nlo = 0
    set nhi = 0
    set lo = -40
    set hi = 10
    repeat 11
      if $k = 0
        set p = 10
      else
        if $k = 1
          set p = $far
        else
          let mid = ($lo + $hi)/2
          set p = "$&mid"
        end
      end
      alterparam pin = $p
      reset
      save v(xdut.xcore.g1_f) v(xdut.xcore.s_f) v(xdut.xcore.xc_f) v(xdut.xcore.vg2_f) v(xdut.xcore.d_f)
      * settled by 20 ns; the last 6 ns (35 periods) are read
      tran 2p 30n 24n 2p

      let g1 = v(xdut.xcore.g1_f)
      let s1 = v(xdut.xcore.s_f)
      let x = v(xdut.xcore.xc_f)
      let g2 = v(xdut.xcore.vg2_f)
      let d2 = v(xdut.xcore.d_f)
      let m1gs = vecmax(abs(g1 - s1))
      let m1gd = vecmax(abs(g1 - x))
      let m1ds = vecmax(abs(x - s1))
      let m1gb = vecmax(abs(g1))
      let m1db = vecmax(abs(x))
      let m1sb = vecmax(abs(s1))
      let m2gs = vecmax(abs(g2 - x))
      let m2gd = vecmax(abs(g2 - d2))
      let m2ds = vecmax(abs(d2 - x))
      let m2gb = vecmax(abs(g2))
      let m2db = vecmax(abs(d2))
      * M2's source is M1's drain
      let m2sb = m1db
      compose m1all values $&m1gs $&m1gd $&m1ds $&m1gb $&m1db $&m1sb
      compose m2all values $&m2gs $&m2gd $&m2ds $&m2gb $&m2db $&m2sb
      compose oxall values $&m1gs $&m1gd $&m1gb $&m2gs $&m2gd $&m2gb
      let m1 = vecmax(m1all)
      let m2 = vecmax(m2all)
      let ox = vecmax(oxall)
      compose both values $&m1 $&m2
      let worst = vecmax(both)*$every + ox*(1 - $every)
      echo "rf_max $tag $pairs step $k: $p dBm, M1 $&m1 V, M2 $&m2 V, gate oxide $&ox V"

      if $k = 0
        set m1_10 = "$&m1"
        set m2_10 = "$&m2"
        if worst < $rating
          set far = 30
          set hi = 30
        end
      end
      if worst < $rating
        set lo = $p
        set nlo = 1
        set at_m1 = "$&m1"
        set at_m2 = "$&m2"
        set at_pairs = "$&m1gs $&m1gd $&m1ds $&m1gb $&m1db $&m1sb $&m2gs $&m2gd $&m2ds $&m2gb $&m2db $&m2sb"
      else
        set hi = $p
        set nhi = 1
      end
      destroy all
      let kk = $k + 1
      set k = "$&kk"
    end

    * An unbracketed search names a missing vector, so that ngspice's error voids the run.
    let found = $nlo * $nhi
    if found = 0
      echo "rf_max $tag $pairs: the rating is not crossed between -40 and +30 dBm"
      let rf_max_search_unbracketed = rf_max_no_crossing
    else
      if $every = 1
        echo "{$tag}_pmax_dbm = $lo"
        echo "{$tag}_m1_v = $at_m1"
        echo "{$tag}_m2_v = $at_m2"
        echo "{$tag}_m1_10dbm_v = $m1_10"
        echo "{$tag}_m2_10dbm_v = $m2_10"
      else
        echo "{$tag}_oxide_pmax_dbm = $lo"
        echo "{$tag}_oxide_m1_v = $at_m1"
        echo "{$tag}_oxide_m2_v = $at_m2"
      end
      echo "rf_max $tag $pairs pairs at $lo dBm (M1 gs gd ds gb db sb, M2 gs gd ds gb db sb): $at_pairs"
    end
  end
end
.endc
.end
