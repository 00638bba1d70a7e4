TWILA supply current at 500 V
.include ../circuit/twila.spice
.include harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0
rpin rail pin 10meg

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrail rail 0 500

.control
set num_threads=1
tran 20n 20u
meas tran idd avg i(vdd) from=10u to=20u
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
.endc
.end
