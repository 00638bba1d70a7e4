TWILA load with the output forced, triode margin and tap follower error
.include ../circuit/twila.spice
.include harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0
rpin rail pin 10meg
vrail rail 0 50

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vforce out 0 1.19

.save v(xdut.xload.mid) v(xdut.xload.ta) v(xdut.xload.pa) v(xdut.xload.tb) v(xdut.xload.pb) v(out)
.save @m.xdut.xload.xm9a.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xload.xm9b.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

.control
set num_threads=1
op
let margin_a = @m.xdut.xload.xm9a.msky130_fd_pr__nfet_g5v0d10v5[vdsat] - v(xdut.xload.mid)
let margin_b = @m.xdut.xload.xm9b.msky130_fd_pr__nfet_g5v0d10v5[vdsat] - (v(out) - v(xdut.xload.mid))
let triode_margin_mv = 1000*min(margin_a, margin_b)
echo "triode_margin_mv = $&triode_margin_mv"
dc vforce 0.19 1.19 0.05
let error_a = abs(v(xdut.xload.pa) - v(xdut.xload.ta))
let error_b = abs(v(xdut.xload.pb) - v(xdut.xload.tb))
let tap_error_mv = 1000*max(vecmax(error_a), vecmax(error_b))
echo "tap_error_mv = $&tap_error_mv"
.endc
.end
