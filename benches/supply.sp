TWILA output shift for a 3.0 to 3.6 V supply step at 500 V
.include ../circuit/twila.spice
.include harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0
rpin rail pin 10meg

vdd vdd 0 pwl(0 3.0 20u 3.0 21u 3.6 60u 3.6)
vddl vddl 0 {vddl}
vrail rail 0 500

.control
set num_threads=1
tran 20n 60u
meas tran vlow avg v(out) from=15u to=20u
meas tran vhigh avg v(out) from=55u to=60u
let shift_mv = 1000*abs(vhigh - vlow)
echo "shift_mv = $&shift_mv"
.endc
.end
