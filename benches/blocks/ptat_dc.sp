twila_ptat bias currents, bandgap-weighted voltage and headroom against temperature and supply
.include ../../circuit/twila_ptat.spice

.param supply={vdd}
vsup sup 0 {supply}
rsup sup vdd 1
vidd vdd vdd_dut 0
xdut vdd_dut 0 vptp vptpc vbgp 0 vdd_dut twila_ptat

* a bare vptp unit and a cascoded vbgp unit, drains held at vdd - 1 v
xuptp dptp vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
vlptp vdd dptp 1
xubg ubg vbgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xubgc dbg vptpc ubg vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41
vlbg vdd dbg 1

* four cascoded vbgp units into 40 kohm
xb1 b1 vbgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xb1c bg vptpc b1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41
xb2 b2 vbgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xb2c bg vptpc b2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41
xb3 b3 vbgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xb3c bg vptpc b3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41
xb4 b4 vbgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xb4c bg vptpc b4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41
xr40k bg 0 0 sky130_fd_pr__res_high_po w=1 l=122

* headroom probes: a bare unit at vsd 0.3 v, a cascoded pair at vdd - 0.8 v
xusat dsat vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
vlsat vdd dsat 0.3
xucas c1 vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xucasc dcas vptpc c1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41
vlcas vdd dcas 0.8

.control
set num_threads=1
let supply0 = @vsup[dc]
set supply0 = "$&supply0"

* figures at each temperature, corner supply
foreach t -40 27 125
  set label = $t
  if $t < 0
    set label = m40
  end
  option temp=$t
  alter vsup dc = $supply0
  op
  let ip = -1e6*i(vlptp)
  let ib = -1e6*i(vlbg)
  let vb = v(bg)
  let vsg_ptp = v(vdd) - v(vptp)
  let vsg_ptpc = v(vdd) - v(vptpc)
  let vsg_bgp = v(vdd) - v(vbgp)
  let v_ptp = v(vptp)
  let v_ptpc = v(vptpc)
  let v_bgp = v(vbgp)
  let idd = 1e6*i(vidd)
  let vdsat = @m.xusat.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let sat_margin = 0.3 - vdsat
  let unit_margin = v(vdd) - v(c1) - @m.xucas.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let casc_margin = v(c1) - v(dcas) - @m.xucasc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let pair_margin = min(unit_margin, casc_margin)
  echo "i_ptat_ua_t$label = $&ip"
  echo "i_bg_ua_t$label = $&ib"
  echo "v_bg40k_v_t$label = $&vb"
  echo "vptp_v_t$label = $&v_ptp"
  echo "vptpc_v_t$label = $&v_ptpc"
  echo "vbgp_v_t$label = $&v_bgp"
  echo "vsg_vptp_v_t$label = $&vsg_ptp"
  echo "vsg_vptpc_v_t$label = $&vsg_ptpc"
  echo "vsg_vbgp_v_t$label = $&vsg_bgp"
  echo "idd_ua_t$label = $&idd"
  echo "unit_vdsat_v_t$label = $&vdsat"
  echo "unit_sat_margin_v_t$label = $&sat_margin"
  echo "pair_sat_margin_v_t$label = $&pair_margin"

  * supply change 3.0 to 3.6 v
  alter vsup dc = 3.0
  op
  let ip = -i(vlptp)
  let vb = v(bg)
  set ip_low = "$&ip"
  set vb_low = "$&vb"
  alter vsup dc = 3.6
  op
  let shift_ip = 100*abs(-i(vlptp)/$ip_low - 1)
  let shift_vb = 100*abs(v(bg)/$vb_low - 1)
  echo "i_ptat_supply_pct_t$label = $&shift_ip"
  echo "v_bg40k_supply_pct_t$label = $&shift_vb"
end

* flatness of the 0.40 v figure over a fine temperature sweep
alter vsup dc = $supply0
set vb_max = 0
set vb_min = 10
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$t
  op
  let high = max($vb_max, v(bg))
  let low = min($vb_min, v(bg))
  set vb_max = "$&high"
  set vb_min = "$&low"
end
let flat = 100*($vb_max - $vb_min)/($vb_max + $vb_min)
echo "v_bg40k_flat_pct = $&flat"
.endc
.end
