TWILA step response, 50 to 500 V and back with 1 us edges
.include ../circuit/twila.spice
.include harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0
rpin rail pin 10meg

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrail rail 0 pwl(0 50 5u 50 6u 500 35u 500 36u 50 65u 50)

.control
set num_threads=1
tran 20n 65u
let vout = v(out)
linearize vout
set wr_singlescale
set wr_vecnames
wrdata settling.txt vout
.endc
.end
