esd4kv pair: D_T and D_B counts under 1.3 A and 2.67 A pulses in the four modes, and the pad's admittance at 5.8 GHz
.include ../../circuit/clamp.sp
.include pair_net.sp
.param n_t=5 n_b=2

* pad positive, vss at 0 V, vdd floating (PS)
Ips1 0 ps1 pulse(0 2.67 0 10n 10n 100n 1)
Xps1 ps1 psd1 0 esd4kv_pair
Rps1 psd1 0 1G
Ips2 0 ps2 pulse(0 1.3 0 10n 10n 100n 1)
Xps2 ps2 psd2 0 esd4kv_pair
Rps2 psd2 0 1G

* pad negative, vss at 0 V (NS)
Ins1 0 ns1 pulse(0 -2.67 0 10n 10n 100n 1)
Xns1 ns1 nsd1 0 esd4kv_pair
Rns1 nsd1 0 1G
Ins2 0 ns2 pulse(0 -1.3 0 10n 10n 100n 1)
Xns2 ns2 nsd2 0 esd4kv_pair
Rns2 nsd2 0 1G

* pad positive, vdd at 0 V, vss floating (PD)
Ipd1 0 pd1 pulse(0 2.67 0 10n 10n 100n 1)
Xpd1 pd1 0 pds1 esd4kv_pair
Rpd1 pds1 0 1G
Ipd2 0 pd2 pulse(0 1.3 0 10n 10n 100n 1)
Xpd2 pd2 0 pds2 esd4kv_pair
Rpd2 pds2 0 1G

* pad negative, vdd at 0 V (ND)
Ind1 0 nd1 pulse(0 -2.67 0 10n 10n 100n 1)
Xnd1 nd1 0 nds1 esd4kv_pair
Rnd1 nds1 0 1G
Ind2 0 nd2 pulse(0 -1.3 0 10n 10n 100n 1)
Xnd2 nd2 0 nds2 esd4kv_pair
Rnd2 nds2 0 1G

* admittance: the pad held at 0 V by the AC source itself, vdd at the supply
Vac pac 0 dc 0 ac 1
Xac pac acd 0 esd4kv_pair
Vdd acd 0 {vdd}
Vnt nt 0 {n_t}
Vnb nb 0 {n_b}

.save v(ps1) v(ps2) v(ns1) v(ns2) v(pd1) v(pd2) v(nd1) v(nd2) v(psd1) v(pds1) v(pds2) v(nds1) v(nds2)
+ v(nt) v(nb) i(Vac)
.control
set num_threads=1
ac lin 1 5.8e9 5.8e9
* Y = -I(Vac)/1 V, as the source's current runs into its + node
let w = 2*pi*5.8e9
let c_ff = -1e15*imag(i(Vac))/w
let g_ms = -1e3*real(i(Vac))
echo "c_ff = $&c_ff"
echo "g_ms = $&g_ms"

tran 0.05n 200n 0 0.2n
* An aborted transient keeps the vectors up to its stop, so figures are printed only from a
* transient that reached its end.
let t_end = time[length(time)-1]
if t_end < 199.9e-9
  echo "transient stopped at $&t_end s"
else
  let n_t_count = v(nt)[0]
  let n_b_count = v(nb)[0]
  let ps_267 = vecmax(abs(v(ps1)))
  let ps_130 = vecmax(abs(v(ps2)))
  let ns_267 = vecmax(abs(v(ns1)))
  let ns_130 = vecmax(abs(v(ns2)))
  let pd_267 = vecmax(abs(v(pd1)))
  let pd_130 = vecmax(abs(v(pd2)))
  let nd_267 = vecmax(abs(v(nd1)))
  let nd_130 = vecmax(abs(v(nd2)))
  * with vdd at 0 V, M1's gate to source follows the pad to the floating vss
  let pd_vss_267 = vecmax(abs(v(pd1) - v(pds1)))
  let pd_vss_130 = vecmax(abs(v(pd2) - v(pds2)))
  let nd_vss_267 = vecmax(abs(v(nd1) - v(nds1)))
  let nd_vss_130 = vecmax(abs(v(nd2) - v(nds2)))
  * the clamp's share of PS
  let rail_ps_267 = vecmax(v(psd1))
  echo "n_t = $&n_t_count"
  echo "n_b = $&n_b_count"
  echo "pad_ps_267_v = $&ps_267"
  echo "pad_ns_267_v = $&ns_267"
  echo "pad_pd_267_v = $&pd_267"
  echo "pad_nd_267_v = $&nd_267"
  echo "pad_ps_130_v = $&ps_130"
  echo "pad_ns_130_v = $&ns_130"
  echo "pad_pd_130_v = $&pd_130"
  echo "pad_nd_130_v = $&nd_130"
  echo "pad_vss_pd_267_v = $&pd_vss_267"
  echo "pad_vss_nd_267_v = $&nd_vss_267"
  echo "pad_vss_pd_130_v = $&pd_vss_130"
  echo "pad_vss_nd_130_v = $&nd_vss_130"
  echo "rail_ps_267_v = $&rail_ps_267"
end
.endc
.end
