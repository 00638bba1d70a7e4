TWILA slope-code multiplexer on-state with the output held at 0.15 V
.include ../../circuit/twila.spice
.include ../harness.spice
.param gain=8 slope=0 sel_ptat=0 sel_idiff=0 pdown=0
rpin rail pin 10meg
vrail rail 0 50

vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
vforce out 0 0.15

.save v(out) v(xdut.xload.ga) v(xdut.xload.gb)
.save v(xdut.xload.sa0) v(xdut.xload.sa1) v(xdut.xload.sa2) v(xdut.xload.sa3) v(xdut.xload.sa4) v(xdut.xload.sa5) v(xdut.xload.sa6) v(xdut.xload.sa7) v(xdut.xload.sa8) v(xdut.xload.sa9) v(xdut.xload.sa10) v(xdut.xload.sa11) v(xdut.xload.sa12) v(xdut.xload.sa13) v(xdut.xload.sa14) v(xdut.xload.sa15)
.save v(xdut.xload.sb0) v(xdut.xload.sb1) v(xdut.xload.sb2) v(xdut.xload.sb3) v(xdut.xload.sb4) v(xdut.xload.sb5) v(xdut.xload.sb6) v(xdut.xload.sb7) v(xdut.xload.sb8) v(xdut.xload.sb9) v(xdut.xload.sb10) v(xdut.xload.sb11) v(xdut.xload.sb12) v(xdut.xload.sb13) v(xdut.xload.sb14) v(xdut.xload.sb15)
.save @m.xdut.xload.xm9a.msky130_fd_pr__nfet_g5v0d10v5[cgg] @m.xdut.xload.xm9b.msky130_fd_pr__nfet_g5v0d10v5[cgg]
.save @m.xdut.xload.xsa0_0l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_0l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_0l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_0h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_0h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_0h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_1l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_1l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_1l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_1h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_1h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_1h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_2l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_2l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_2l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_2h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_2h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_2h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_3l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_3l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_3l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_3h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_3h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_3h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_4l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_4l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_4l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_4h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_4h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_4h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_5l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_5l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_5l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_5h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_5h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_5h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_6l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_6l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_6l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_6h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_6h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_6h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_7l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_7l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_7l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa0_7h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa0_7h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa0_7h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa1_0l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa1_0l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa1_0l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa1_0h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa1_0h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa1_0h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa1_1l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa1_1l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa1_1l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa1_1h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa1_1h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa1_1h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa1_2l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa1_2l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa1_2l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa1_2h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa1_2h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa1_2h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa1_3l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa1_3l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa1_3l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa1_3h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa1_3h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa1_3h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa2_0l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa2_0l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa2_0l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa2_0h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa2_0h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa2_0h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa2_1l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa2_1l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa2_1l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa2_1h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa2_1h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa2_1h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa3_0l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa3_0l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa3_0l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsa3_0h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsa3_0h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsa3_0h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_0l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_0l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_0l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_0h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_0h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_0h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_1l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_1l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_1l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_1h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_1h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_1h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_2l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_2l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_2l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_2h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_2h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_2h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_3l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_3l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_3l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_3h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_3h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_3h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_4l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_4l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_4l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_4h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_4h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_4h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_5l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_5l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_5l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_5h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_5h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_5h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_6l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_6l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_6l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_6h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_6h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_6h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_7l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_7l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_7l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb0_7h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb0_7h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb0_7h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb1_0l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb1_0l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb1_0l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb1_0h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb1_0h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb1_0h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb1_1l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb1_1l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb1_1l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb1_1h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb1_1h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb1_1h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb1_2l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb1_2l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb1_2l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb1_2h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb1_2h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb1_2h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb1_3l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb1_3l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb1_3l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb1_3h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb1_3h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb1_3h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb2_0l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb2_0l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb2_0l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb2_0h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb2_0h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb2_0h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb2_1l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb2_1l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb2_1l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb2_1h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb2_1h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb2_1h.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb3_0l.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb3_0l.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb3_0l.msky130_fd_pr__pfet_g5v0d10v5[gds]
.save @m.xdut.xload.xsb3_0h.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xload.xsb3_0h.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xload.xsb3_0h.msky130_fd_pr__pfet_g5v0d10v5[gds]

.control
set num_threads=1
let worst_overdrive = 10
let worst_tau = 0
let worst_code = -1
set sep = "_"
set model = "msky130_fd_pr__pfet_g5v0d10v5"
set load_model = "msky130_fd_pr__nfet_g5v0d10v5"
let tap_error = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam slope = $code
  reset
  tran 0.5u 60u
  let last = length(time) - 1

  * the selected tap must reach the gate
  let miss_a = abs(v(xdut.xload.ga)[last] - v(xdut.xload.sa$code)[last])
  let miss_b = abs(v(xdut.xload.gb)[last] - v(xdut.xload.sb$code)[last])
  if miss_a > tap_error
    let tap_error = miss_a
  end
  if miss_b > tap_error
    let tap_error = miss_b
  end

  foreach half a b
    let resistance = 0
    let pair = $code
    let bits = $code
    foreach level 0 1 2 3
      let pair = floor(pair / 2)
      let bit = bits - 2 * floor(bits / 2)
      let bits = floor(bits / 2)
      if bit = 0
        set side = l
      else
        set side = h
      end
      set index = "$&pair"
      set device = "@m.xdut.xload.xs$half$level$sep$index$side"
      let overdrive = abs({$device}.{$model}[vgs][last]) - abs({$device}.{$model}[vth][last])
      let resistance = resistance + 1 / {$device}.{$model}[gds][last]
      if overdrive < worst_overdrive
        let worst_overdrive = overdrive
      end
    end
    set load = "@m.xdut.xload.xm9$half"
    let tau = resistance * ({$load}.{$load_model}[cgg][last] + 5f)
    if tau > worst_tau
      let worst_tau = tau
      let worst_code = $code
    end
  end
end

let mux_overdrive_mv = 1000 * worst_overdrive
let mux_tau_ns = 1e9 * worst_tau
let mux_tap_error_mv = 1000 * tap_error
echo "mux_overdrive_mv = $&mux_overdrive_mv"
echo "mux_tau_ns = $&mux_tau_ns"
echo "mux_worst_code = $&worst_code"
echo "mux_tap_error_mv = $&mux_tap_error_mv"
.endc
.end
