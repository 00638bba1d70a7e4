twila_ptat start-up from a supply ramp, 20 us unless given
.include ../../circuit/twila_ptat.spice

.param ramp=20u
.csparam ramp_length={ramp}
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
tran 10n 80u 0 20n
let iprobe = -i(vprobe)
meas tran i_final avg iprobe from=75u to=80u
meas tran v_final avg v(bg) from=75u to=80u
meas tran kelvin find v(temp) at=80u
let err_i = abs(iprobe/i_final - 1)
let err_v = abs(v(bg)/v_final - 1)
meas tran t_core when err_i=0.01 cross=last
meas tran t_bg when err_v=0.01 cross=last

* a core that never started settles at once, so the figure stands only with i_ptat near design
let design = 2.5e-6*(kelvin + 273.15)/300.15
let ratio = i_final/design
let core_us = max(0, 1e6*(t_core - ramp_length))
let bg_us = max(0, 1e6*(t_bg - ramp_length))
let startup = max(core_us, bg_us)
let i_final_ua = 1e6*i_final
echo "i_final_ua = $&i_final_ua"
echo "i_final_of_design = $&ratio"
echo "core_startup_us = $&core_us"
echo "bg_startup_us = $&bg_us"
if ratio > 0.75
  if ratio < 1.25
    echo "startup_us = $&startup"
  end
end
.endc
.end
