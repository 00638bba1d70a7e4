TWILA output at equal pin and reference currents, default codes
.include ../circuit/twila.spice
.include harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0
rpin rail pin 10meg

* powered up by a ramp, because a bare operating point can land in the second state
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
* 50 V plus the pin's own v_eb gives 5 uA, equal to i_ref
vrail rail 0 50.62

.control
set num_threads=1
tran 0.2u 80u
meas tran out_late avg v(out) from=70u to=80u
meas tran out_early avg v(out) from=60u to=70u
let ipin = (v(rail) - v(pin))/10e6*1e6
meas tran ipin_late avg ipin from=70u to=80u
let drift = abs(out_late - out_early)
if drift > 1m
  echo "offset: output still moving, $&drift V in the last 10 us, no figure printed"
  quit 1
end
let ipin_ua = ipin_late
let vout_v = out_late
echo "ipin_ua = $&ipin_ua"
echo "vout_v = $&vout_v"
.endc
.end
