TWILA load with the output forced, triode margin and tap follower error
.include ../circuit/twila.spice
.include harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0
rpin rail pin 10meg
vrail rail 0 50

* power up with the output held low, ramp it slowly across the range, then hold it at the top
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
vforce out 0 pwl(0 0.19 60u 0.19 160u 1.19 200u 1.19)
btemp celsius 0 v=temper

.save v(out) v(celsius) v(xdut.xload.mid) v(xdut.xload.ta) v(xdut.xload.pa) v(xdut.xload.tb) v(xdut.xload.pb)

* copies of the two load devices at their terminal voltages give v_dsat, because the drawn block's
* extracted devices have no names to probe
ecopy_da copy_da 0 xdut.xload.mid 0 1
ecopy_ga copy_ga 0 xdut.xload.ga 0 1
xcopya copy_da copy_ga 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=4 ad=4 as=4 pd=9 ps=9
ecopy_db copy_db 0 out 0 1
ecopy_gb copy_gb 0 xdut.xload.gb 0 1
ecopy_sb copy_sb 0 xdut.xload.mid 0 1
xcopyb copy_db copy_gb copy_sb copy_sb sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=4 ad=4 as=4 pd=9 ps=9

.save v(xdut.xload.sa8) v(xdut.xload.ba)
.save @m.xcopya.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcopyb.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

.control
set num_threads=1
tran 0.2u 200u
let last = length(time) - 1

* the string must carry its design i_ptat, or the figures belong to another operating point
let v_ptat = v(xdut.xload.sa8) - v(xdut.xload.ba)
let v_ptat_design = 0.5727 * (v(celsius) + 273.15) / 300.15
let state_ratio = v_ptat[last] / v_ptat_design[last]
if state_ratio < 0.75 or state_ratio > 1.25
  echo "the load's string is at $&state_ratio of its design v_ptat; no figures"
else
  let margin_a = @m.xcopya.msky130_fd_pr__nfet_g5v0d10v5[vdsat] - v(xdut.xload.mid)
  let margin_b = @m.xcopyb.msky130_fd_pr__nfet_g5v0d10v5[vdsat] - (v(out) - v(xdut.xload.mid))
  let triode_margin_mv = 1000 * min(margin_a[last], margin_b[last])
  echo "triode_margin_mv = $&triode_margin_mv"

  let window = time ge 50u
  let error_a = abs(v(xdut.xload.pa) - v(xdut.xload.ta)) * window
  let error_b = abs(v(xdut.xload.pb) - v(xdut.xload.tb)) * window
  let tap_error_mv = 1000 * max(vecmax(error_a), vecmax(error_b))
  echo "tap_error_mv = $&tap_error_mv"
end
.endc
.end
