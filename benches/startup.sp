TWILA start-up from a 20 us supply ramp, against a run whose PTAT core starts by .ic
.include ../circuit/twila.spice
.include harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0
rpin rail pin 10meg
vrail rail 0 50

.param reference=0 ic_gate=0 ic_vptp=0
vdd vdd 0 pwl(0 {vdd*reference} 20u {vdd})
vddl vddl 0 pwl(0 {vddl*reference} 20u {vddl})
.ic v(xdut.xptat.gn)={ic_gate} v(xdut.vptp)={ic_vptp}

* design string voltage, 5 uA of i_ptat through 124 kohm at 27 c, proportional to t
btemp design 0 v = 0.622*(temper + 273.15)/300.15

.control
set num_threads=1

* operating point of the core at full supply
alterparam reference = 1
reset
op
let gate_op = v(xdut.xptat.gn)
let vptp_op = v(xdut.vptp)

* reference run, core held at its operating point at t = 0
alterparam ic_gate = $&gate_op
alterparam ic_vptp = $&vptp_op
reset
tran 20n 40u
meas tran vref avg v(out) from=35u to=40u
meas tran top_ref avg v(xdut.xload.sb15) from=35u to=40u
meas tran foot_ref avg v(xdut.xload.bb) from=35u to=40u
let vstring_ref = top_ref - foot_ref
meas tran design_ref avg v(design) from=35u to=40u

* ramp from zero
alterparam reference = 0
alterparam ic_gate = 0
alterparam ic_vptp = 0
reset
tran 20n 60u
meas tran top avg v(xdut.xload.sb15) from=55u to=60u
meas tran foot avg v(xdut.xload.bb) from=55u to=60u
let vstring = top - foot
let error = abs(v(out) - tran1.vref)
let outside = error gt 0.01
let settled = vecmax(time*outside)
let ratio = vstring/tran1.design_ref
let ratio_ref = tran1.vstring_ref/tran1.design_ref
echo "i_ptat_ratio = $&ratio"
echo "i_ptat_ratio_reference = $&ratio_ref"
if ratio > 0.75 and ratio < 1.25 and ratio_ref > 0.75 and ratio_ref < 1.25
  let startup_us = (settled - 20u)*1e6
  if startup_us < 0
    let startup_us = 0
  end
  echo "startup_us = $&startup_us"
else
  echo "startup: i_ptat is not within 25 % of design, no start-up time printed"
end
.endc
.end
