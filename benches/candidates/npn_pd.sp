esd4kv npn, PD: 2.67 A into the pad beside the pair (D_T 5, D_B 3) and the clamp, vdd at 0 V, vss floating; admittance at 5.8 GHz
.include ../../circuit/clamp.sp
.include pair_net.sp
.include npn_net.sp
.param n_t=5 n_b=3 npn_m=5 chain=2 rb_sq=4

Ipulse 0 pad pulse(0 2.67 0 10n 10n 100n 1)
Xpair pad vdd vss esd4kv_pair
Xnpn  pad vss esd4kv_npn
Rvss vss 0 1G
Vvdd vdd 0 0
Vnx nx 0 {10*npn_m}
Vch nch 0 {chain}

* admittance: a powered copy, the pad held at 0 V by the AC source, vdd at the supply, vss at 0 V
Vac pac 0 dc 0 ac 1
Xacp pac acd 0 esd4kv_pair
* the direct path's own current through Vpath
Vpath pac apn 0
Xacn apn 0 esd4kv_npn
Vdd acd 0 {vdd}

.save v(pad) v(vdd) v(vss) v(xnpn.b) i(v.xnpn.vc) i(v.xnpn.vch) v(nx) v(nch) i(Vac) i(Vpath)
.control
set num_threads=1
op
let nx_total = v(nx)
let stages = v(nch)
echo "nx_total = $&nx_total"
echo "chain = $&stages"
ac lin 1 5.8e9 5.8e9
let w = 2*pi*5.8e9
* Vpath's current runs from the pad into the path; Vac's runs into its + node, out of the network
let c_added_ff = 1e15*imag(i(Vpath))/w
let g_added_ms = 1e3*real(i(Vpath))
let c_total_ff = -1e15*imag(i(Vac))/w
let g_total_ms = -1e3*real(i(Vac))
echo "c_added_ff = $&c_added_ff"
echo "g_added_ms = $&g_added_ms"
echo "c_total_ff = $&c_total_ff"
echo "g_total_ms = $&g_total_ms"

tran 0.05n 200n 0 0.2n
* An aborted transient keeps the vectors up to its stop, so figures are printed only from a
* transient that reached its end.
let t_end = time[length(time)-1]
if t_end < 199.9e-9
  echo "transient stopped at $&t_end s"
else
  let ic = i(v.xnpn.vc)
  let ichain = i(v.xnpn.vch)
  let pad_peak = vecmax(v(pad))
  let ic_peak = vecmax(ic)
  let ic_nx = 1e3*ic_peak/v(nx)[0]
  let share = ic_peak/2.67
  let chain_peak = 1e3*vecmax(ichain)
  let vcb_peak = vecmax(v(pad) - v(xnpn.b))
  let vce_peak = vecmax(v(pad) - v(vss))

  * take-over: the first point where ic passes both the chain's current and 1% of the pulse
  let over = (ic gt ichain) * (ic gt 0.0267)
  let found = vecmax(over)
  echo "pad_pd_267_v = $&pad_peak"
  echo "ic_peak_per_nx_ma = $&ic_nx"
  echo "npn_share = $&share"
  echo "chain_peak_ma = $&chain_peak"
  echo "vcb_peak_v = $&vcb_peak"
  echo "vce_peak_v = $&vce_peak"
  echo "takeover_found = $&found"
  if found > 0.5
    let k = 0
    while over[k] < 0.5
      let k = k + 1
    end
    let v_take = v(pad)[k]
    let ic_take = 1e3*ic[k]
    let vcb_take = v(pad)[k] - v(xnpn.b)[k]
    echo "takeover_v = $&v_take"
    echo "takeover_vcb_v = $&vcb_take"
    echo "takeover_ic_ma = $&ic_take"
  end
end
.endc
.end
