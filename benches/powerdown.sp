powerdown: supply current with iref open after a 1 us supply ramp, and the inner nets' settled voltages
.include ../circuit/matchguard.sp
.include parts/bondwire.sp

Vsup sup 0 pwl(0 0 1u {vdd})
Xbw  sup vdd bondwire
* iref open; 1 Gohm stands for the pin's off-state load
Roff iref 0 1G
Rs   rfin 0 50
Rl   rfout 0 50
Xdut rfin rfout vdd 0 iref matchguard

.control
set num_threads=1
save i(Vsup) i(v.xdut.xld.vsense) v(vdd) v(iref) v(xdut.vddc) v(xdut.g) v(xdut.g1) v(xdut.vg1)
+ v(xdut.vg2) v(xdut.d) v(xdut.s) v(xdut.gc) v(xdut.x) v(xdut.y) v(xdut.r) v(xdut.k) v(xdut.f)
* A transient, not .op, because a failed operating point would leave the clamp's keeper unknown.
tran 2n 200u 0 20n
linearize
let n = length(time)
let last = time ge 199u
let k0 = vecmax((time lt 199u) * vector(n))

* mean over 199 to 200 us: all of vdd's current, the clamp's included
let off = -1e6 * mean(i(Vsup)*last)/mean(last)
echo "off_ua = $&off"
let ld = 1e6 * mean(i(v.xdut.xld.vsense)*last)/mean(last)
echo "ld_ua = $&ld"

* each net at 200 us and its change since 199 us
let vend = v(iref)[n-1]
let drift = 1e3 * (v(iref)[n-1] - v(iref)[k0])
echo "v_iref = $&vend"
echo "drift_mv_iref = $&drift"
let worst = abs(drift)
foreach net vddc g g1 vg1 vg2 d s gc x y r k f
  let vnet = v(xdut.$net)
  let vend = vnet[n-1]
  let drift = 1e3 * (vnet[n-1] - vnet[k0])
  echo "v_$net = $&vend"
  echo "drift_mv_$net = $&drift"
  if abs(drift) gt worst
    let worst = abs(drift)
  end
end
echo "drift_max_mv = $&worst"
.endc
.end
