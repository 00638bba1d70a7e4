TWILA power-up orders, output against a slow reference start at 50 uA
.include ../circuit/twila.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0
.param vdd_at=0 vdd_ramp=20u vddl_at=0 vddl_ramp=20u ibias_at=0 rail_at=0

* supplies, host bias and pin, each from its own moment
vdd vdd 0 pwl(0 0 {vdd_at} 0 {vdd_at + vdd_ramp} {vdd})
vddl vddl 0 pwl(0 0 {vddl_at} 0 {vddl_at + vddl_ramp} {vddl})
ibias ibias 0 pwl(0 0 {ibias_at} 0 {ibias_at + 1u} 20u)
rbias ibias 0 20meg
vrail rail 0 pwl(0 0 {rail_at} 0 {rail_at + 1u} 500)
rpin rail pin 10meg
cout out 0 10p
ratest atest 0 1g

* code bits held at vddl, as the register's outputs are
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
bgain0 gain0 0 v = {bit(gain, 0)}*v(vddl)
bgain1 gain1 0 v = {bit(gain, 1)}*v(vddl)
bgain2 gain2 0 v = {bit(gain, 2)}*v(vddl)
bgain3 gain3 0 v = {bit(gain, 3)}*v(vddl)
bslope0 slope0 0 v = {bit(slope, 0)}*v(vddl)
bslope1 slope1 0 v = {bit(slope, 1)}*v(vddl)
bslope2 slope2 0 v = {bit(slope, 2)}*v(vddl)
bslope3 slope3 0 v = {bit(slope, 3)}*v(vddl)
vselp sel_ptat 0 0
vseli sel_idiff 0 0
vpd pd 0 0

xdut vdd 0 vddl pin ibias out atest gain0 gain1 gain2 gain3 slope0 slope1 slope2 slope3 sel_ptat sel_idiff pd twila

.control
set num_threads=1

* reference: everything at once on a 20 us ramp
tran 0.5u 300u
meas tran reference avg v(out) from=280u to=300u
set reference = "$&reference"

* each order, times in us
* vdd first
alterparam vdd_at = 0u
alterparam vdd_ramp = 20u
alterparam vddl_at = 100u
alterparam vddl_ramp = 20u
alterparam ibias_at = 0u
alterparam rail_at = 0u
reset
tran 0.5u 300u
meas tran settled avg v(out) from=280u to=300u
meas tran peak max v(out)
meas tran atest_peak max v(atest)
let error = abs(settled - $reference)*1e3
let outside = abs(v(out) - $reference) gt 0.01
let start = vecmax(time*outside)*1e6
echo "error_mv_vdd_first = $&error"
echo "peak_v_vdd_first = $&peak"
echo "atest_peak_v_vdd_first = $&atest_peak"
echo "within_10mv_us_vdd_first = $&start"

* vddl first
alterparam vdd_at = 100u
alterparam vdd_ramp = 20u
alterparam vddl_at = 0u
alterparam vddl_ramp = 20u
alterparam ibias_at = 0u
alterparam rail_at = 0u
reset
tran 0.5u 300u
meas tran settled avg v(out) from=280u to=300u
meas tran peak max v(out)
meas tran atest_peak max v(atest)
let error = abs(settled - $reference)*1e3
let outside = abs(v(out) - $reference) gt 0.01
let start = vecmax(time*outside)*1e6
echo "error_mv_vddl_first = $&error"
echo "peak_v_vddl_first = $&peak"
echo "atest_peak_v_vddl_first = $&atest_peak"
echo "within_10mv_us_vddl_first = $&start"

* ibias late
alterparam vdd_at = 0u
alterparam vdd_ramp = 20u
alterparam vddl_at = 0u
alterparam vddl_ramp = 20u
alterparam ibias_at = 100u
alterparam rail_at = 0u
reset
tran 0.5u 300u
meas tran settled avg v(out) from=280u to=300u
meas tran peak max v(out)
meas tran atest_peak max v(atest)
let error = abs(settled - $reference)*1e3
let outside = abs(v(out) - $reference) gt 0.01
let start = vecmax(time*outside)*1e6
echo "error_mv_ibias_late = $&error"
echo "peak_v_ibias_late = $&peak"
echo "atest_peak_v_ibias_late = $&atest_peak"
echo "within_10mv_us_ibias_late = $&start"

* pin first
alterparam vdd_at = 100u
alterparam vdd_ramp = 20u
alterparam vddl_at = 100u
alterparam vddl_ramp = 20u
alterparam ibias_at = 100u
alterparam rail_at = 0u
reset
tran 0.5u 300u
meas tran settled avg v(out) from=280u to=300u
meas tran peak max v(out)
meas tran atest_peak max v(atest)
let error = abs(settled - $reference)*1e3
let outside = abs(v(out) - $reference) gt 0.01
let start = vecmax(time*outside)*1e6
echo "error_mv_pin_first = $&error"
echo "peak_v_pin_first = $&peak"
echo "atest_peak_v_pin_first = $&atest_peak"
echo "within_10mv_us_pin_first = $&start"

* ramp 1us
alterparam vdd_at = 0u
alterparam vdd_ramp = 1u
alterparam vddl_at = 0u
alterparam vddl_ramp = 1u
alterparam ibias_at = 0u
alterparam rail_at = 0u
reset
tran 0.5u 300u
meas tran settled avg v(out) from=280u to=300u
meas tran peak max v(out)
meas tran atest_peak max v(atest)
let error = abs(settled - $reference)*1e3
let outside = abs(v(out) - $reference) gt 0.01
let start = vecmax(time*outside)*1e6
echo "error_mv_ramp_1us = $&error"
echo "peak_v_ramp_1us = $&peak"
echo "atest_peak_v_ramp_1us = $&atest_peak"
echo "within_10mv_us_ramp_1us = $&start"

* 1 ms ramp of both supplies
alterparam vdd_at = 0
alterparam vddl_at = 0
alterparam ibias_at = 0
alterparam rail_at = 0
alterparam vdd_ramp = 1000u
alterparam vddl_ramp = 1000u
reset
tran 2u 1.3m
meas tran settled avg v(out) from=1.28m to=1.3m
meas tran peak max v(out)
meas tran atest_peak max v(atest)
let error = abs(settled - $reference)*1e3
echo "error_mv_ramp_1ms = $&error"
echo "peak_v_ramp_1ms = $&peak"
echo "atest_peak_v_ramp_1ms = $&atest_peak"
.endc
.end
