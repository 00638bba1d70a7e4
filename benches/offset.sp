TWILA output at equal pin and reference currents, default codes
.include ../circuit/twila.spice
.include harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0
rpin rail pin 10meg

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
* 50 V plus the pin's own v_eb gives 5 uA, equal to i_ref
vrail rail 0 50.62

.control
set num_threads=1
op
let ipin_ua = (v(rail) - v(pin))/10e6*1e6
let vout_v = v(out)
echo "ipin_ua = $&ipin_ua"
echo "vout_v = $&vout_v"
.endc
.end
