twila_ptat loop stability from small current steps into the core and the vbe/r1 follower
.include ../../circuit/twila_ptat.spice

vsup sup 0 {vdd}
rsup sup vdd 10
xdut vdd 0 vptp vptpc vbgp 0 vdd twila_ptat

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

* 25 na steps through 10 mohm, 50 ns edges: into gn at 20 us and out at 40 us, into vbgp at 60 us and out at 80 us
vstepn sn 0 pulse(0 0.25 20u 50n 50n 20u 1)
rstepn sn xdut.gn 10meg
vstepb sb 0 pulse(0 0.25 60u 50n 50n 20u 1)
rstepb sb vbgp 10meg

.control
set num_threads=1
op
let gn_low = v(xdut.gn)
let gn_high = gn_low + 0.25
let bg_low = v(vbgp)
let bg_high = bg_low + 0.25
alter @vstepn[pulse] = [ $&gn_low $&gn_high 20u 50n 50n 20u 1 ]
alter @vstepb[pulse] = [ $&bg_low $&bg_high 60u 50n 50n 20u 1 ]
tran 5n 100u 0 10n

* overshoot of each settling, up and back down, as a share of the step
let node = v(xdut.gn)
meas tran before avg node from=18u to=20u
meas tran high max node from=20u to=40u
meas tran low min node from=20u to=40u
meas tran after avg node from=38u to=40u
meas tran back avg node from=58u to=60u
meas tran high2 max node from=40u to=60u
meas tran low2 min node from=40u to=60u
let step = after - before
let gn_mv = 1000*abs(step)
let gn_pct = 100*max(max(high - after, before - low), max(back - low2, high2 - after))/abs(step)

let node = v(vbgp)
meas tran before avg node from=58u to=60u
meas tran high max node from=60u to=80u
meas tran low min node from=60u to=80u
meas tran after avg node from=78u to=80u
meas tran back avg node from=98u to=100u
meas tran high2 max node from=80u to=100u
meas tran low2 min node from=80u to=100u
let step = after - before
let bg_mv = 1000*abs(step)
let bg_pct = 100*max(max(high - after, before - low), max(back - low2, high2 - after))/abs(step)

let worst = max(gn_pct, bg_pct)
echo "step_gn_mv = $&gn_mv"
echo "overshoot_gn_pct = $&gn_pct"
echo "step_vbgp_mv = $&bg_mv"
echo "overshoot_vbgp_pct = $&bg_pct"
echo "overshoot_pct = $&worst"
.endc
.end
