TWILA vddl detector as drawn, its outputs at both ends of vddl, with vddl at 0 V and floating

vdd vdd 0 pwl(0 0 2u {vdd})

* vddl present at both ends of its range, supply current read at each
vlow vddl_low 0 pwl(0 0 2u 1.6)
vm_low vdd vdd_low 0
xlow vdd_low 0 vddl_low absent_low present_low twila_vddl
vhigh vddl_high 0 pwl(0 0 2u 1.95)
vm_high vdd vdd_high 0
xhigh vdd_high 0 vddl_high absent_high present_high twila_vddl

* vddl held at 0 V, and floating with a leak towards vdd
vnone vddl_none 0 0
xnone vdd 0 vddl_none absent_none present_none twila_vddl
rfloat vdd vddl_float 1g
xfloat vdd 0 vddl_float absent_float present_float twila_vddl

* floating again, on a 1 ms vdd ramp, which gives the leak longer to lift vddl
vslow vdd_slow 0 pwl(0 0 1m {vdd})
rslow vdd_slow vddl_slow 1g
xslow vdd_slow 0 vddl_slow absent_slow present_slow twila_vddl

* the eleven shifters' gates
cabsent_low absent_low 0 50f
cpresent_low present_low 0 50f
cabsent_high absent_high 0 50f
cpresent_high present_high 0 50f
cabsent_none absent_none 0 50f
cpresent_none present_none 0 50f
cabsent_float absent_float 0 50f
cpresent_float present_float 0 50f
cabsent_slow absent_slow 0 50f
cpresent_slow present_slow 0 50f

.control
set num_threads=1
save v(vdd) v(vddl_float) i(vm_low) i(vm_high)
+ v(absent_low) v(present_low) v(absent_high) v(present_high)
+ v(absent_none) v(present_none) v(absent_float) v(present_float)
+ v(vdd_slow) v(vddl_slow) v(absent_slow) v(present_slow)
tran 10n 1.1m 0 0.5u
meas tran rail avg v(vdd) from=15u to=20u
meas tran absent_low_v avg v(absent_low) from=15u to=20u
meas tran present_low_v avg v(present_low) from=15u to=20u
meas tran absent_high_v avg v(absent_high) from=15u to=20u
meas tran present_high_v avg v(present_high) from=15u to=20u
meas tran absent_none_v avg v(absent_none) from=15u to=20u
meas tran present_none_v avg v(present_none) from=15u to=20u
meas tran absent_float_v avg v(absent_float) from=15u to=20u
meas tran present_float_v avg v(present_float) from=15u to=20u
meas tran vddl_float_v avg v(vddl_float) from=15u to=20u
meas tran rail_slow avg v(vdd_slow) from=1.05m to=1.1m
meas tran absent_slow_v avg v(absent_slow) from=1.05m to=1.1m
meas tran present_slow_v avg v(present_slow) from=1.05m to=1.1m
meas tran vddl_slow_v avg v(vddl_slow) from=1.05m to=1.1m
meas tran vddl_slow_peak max v(vddl_slow)
meas tran idd_low avg i(vm_low) from=15u to=20u
meas tran idd_high avg i(vm_high) from=15u to=20u

* worst distance from the rail each output should sit on
let error = abs(absent_low_v)
if abs(rail - present_low_v) > error
  let error = abs(rail - present_low_v)
end
if abs(absent_high_v) > error
  let error = abs(absent_high_v)
end
if abs(rail - present_high_v) > error
  let error = abs(rail - present_high_v)
end
if abs(rail - absent_none_v) > error
  let error = abs(rail - absent_none_v)
end
if abs(present_none_v) > error
  let error = abs(present_none_v)
end
let level_error_mv = error * 1e3

* a floating vddl is read apart, on both ramps
let float_error = abs(rail - absent_float_v)
if abs(present_float_v) > float_error
  let float_error = abs(present_float_v)
end
if abs(rail_slow - absent_slow_v) > float_error
  let float_error = abs(rail_slow - absent_slow_v)
end
if abs(present_slow_v) > float_error
  let float_error = abs(present_slow_v)
end
let float_error_mv = float_error * 1e3
let idd_low_ua = abs(idd_low) * 1e6
let idd_high_ua = abs(idd_high) * 1e6
echo "absent_low_v = $&absent_low_v"
echo "present_low_v = $&present_low_v"
echo "absent_high_v = $&absent_high_v"
echo "present_high_v = $&present_high_v"
echo "absent_none_v = $&absent_none_v"
echo "present_none_v = $&present_none_v"
echo "absent_float_v = $&absent_float_v"
echo "present_float_v = $&present_float_v"
echo "vddl_float_v = $&vddl_float_v"
echo "absent_slow_v = $&absent_slow_v"
echo "present_slow_v = $&present_slow_v"
echo "vddl_slow_v = $&vddl_slow_v"
echo "vddl_slow_peak = $&vddl_slow_peak"
echo "idd_low_ua = $&idd_low_ua"
echo "idd_high_ua = $&idd_high_ua"
echo "level_error_mv = $&level_error_mv"
echo "float_error_mv = $&float_error_mv"
.endc

.end
