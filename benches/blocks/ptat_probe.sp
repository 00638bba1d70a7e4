twila_ptat probe of the start-up after a supply ramp
.include ../../circuit/twila_ptat.spice

.param ramp=20u
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vdd 10
xdut vdd 0 vptp vptpc vbgp 0 vdd twila_ptat

* probe: one bare vptp unit, drain at vdd - 1 v
xprobe dprobe vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
vprobe vdd dprobe 1

* gate load of the other blocks: four bare vptp units and one cascoded
xl1 dl vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xl2 dl vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xl3 dl vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xl4 dl vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
vl vdd dl 0.5
xl5 c1 vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xl5c dc vptpc c1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41
rc dc 0 100k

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

* temperature as a voltage, for the plausibility check
btemp temp 0 v=temper

.control
set num_threads=1
save all @m.xdut.xmsi.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmsv.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmsc.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmdet.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmsk8.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xmsh8.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 10n 80u 0 20n
let w_vdd = v(vdd)
let w_sg = v(xdut.sg)
let w_su = v(xdut.su)
let w_vptp = v(vptp)
let w_vptpc = v(vptpc)
let w_vnc = v(xdut.vnc)
let w_gn = v(xdut.gn)
let w_ea = v(xdut.ea)
let w_rb = v(xdut.rb)
let w_eb = v(xdut.eb)
let w_n1 = v(xdut.n1)
let w_n2 = v(xdut.n2)
let w_p1 = v(xdut.p1)
let w_p2 = v(xdut.p2)
let w_y = v(xdut.y)
let w_vbgp = v(vbgp)
let w_imsi = 1e6*@m.xdut.xmsi.msky130_fd_pr__pfet_g5v0d10v5[id]
let w_imsv = 1e6*@m.xdut.xmsv.msky130_fd_pr__pfet_g5v0d10v5[id]
let w_imsc = 1e6*@m.xdut.xmsc.msky130_fd_pr__pfet_g5v0d10v5[id]
let w_idet = 1e6*@m.xdut.xmdet.msky130_fd_pr__pfet_g5v0d10v5[id]
let w_isk = 1e6*@m.xdut.xmsk8.msky130_fd_pr__nfet_g5v0d10v5[id]
let w_ish = 1e6*@m.xdut.xmsh8.msky130_fd_pr__nfet_g5v0d10v5[id]
let w_ip1 = 1e6*@m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let w_ip2 = 1e6*@m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
let w_iprobe = -1e6*i(vprobe)
foreach t 0.5u 1u 1.5u 2u 3u 4u 6u 8u 10u 12u 15u 20u 25u 30u 40u 60u 79u
  set line = "t=$t"
  meas tran m_vdd find w_vdd at=$t
  set line = "$line vdd=$&m_vdd"
  meas tran m_sg find w_sg at=$t
  set line = "$line sg=$&m_sg"
  meas tran m_su find w_su at=$t
  set line = "$line su=$&m_su"
  meas tran m_vptp find w_vptp at=$t
  set line = "$line vptp=$&m_vptp"
  meas tran m_vptpc find w_vptpc at=$t
  set line = "$line vptpc=$&m_vptpc"
  meas tran m_vnc find w_vnc at=$t
  set line = "$line vnc=$&m_vnc"
  meas tran m_gn find w_gn at=$t
  set line = "$line gn=$&m_gn"
  meas tran m_ea find w_ea at=$t
  set line = "$line ea=$&m_ea"
  meas tran m_rb find w_rb at=$t
  set line = "$line rb=$&m_rb"
  meas tran m_eb find w_eb at=$t
  set line = "$line eb=$&m_eb"
  meas tran m_n1 find w_n1 at=$t
  set line = "$line n1=$&m_n1"
  meas tran m_n2 find w_n2 at=$t
  set line = "$line n2=$&m_n2"
  meas tran m_p1 find w_p1 at=$t
  set line = "$line p1=$&m_p1"
  meas tran m_p2 find w_p2 at=$t
  set line = "$line p2=$&m_p2"
  meas tran m_y find w_y at=$t
  set line = "$line y=$&m_y"
  meas tran m_vbgp find w_vbgp at=$t
  set line = "$line vbgp=$&m_vbgp"
  meas tran m_imsi find w_imsi at=$t
  set line = "$line imsi=$&m_imsi"
  meas tran m_imsv find w_imsv at=$t
  set line = "$line imsv=$&m_imsv"
  meas tran m_imsc find w_imsc at=$t
  set line = "$line imsc=$&m_imsc"
  meas tran m_idet find w_idet at=$t
  set line = "$line idet=$&m_idet"
  meas tran m_isk find w_isk at=$t
  set line = "$line isk=$&m_isk"
  meas tran m_ish find w_ish at=$t
  set line = "$line ish=$&m_ish"
  meas tran m_ip1 find w_ip1 at=$t
  set line = "$line ip1=$&m_ip1"
  meas tran m_ip2 find w_ip2 at=$t
  set line = "$line ip2=$&m_ip2"
  meas tran m_iprobe find w_iprobe at=$t
  set line = "$line iprobe=$&m_iprobe"
  echo $line
end
.endc
.end
