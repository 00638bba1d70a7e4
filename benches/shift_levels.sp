TWILA level shifter as drawn, output levels with vddl present and absent

* the detector's outputs come from ideal sources, so the bench holds no other block
vdd vdd 0 pwl(0 0 2u {vdd})
vlogic vddl 0 pwl(0 0 2u {vddl})
vnone vddl_none 0 0
vdd_present present_on 0 pwl(0 0 2u {vdd})
vzero absent_on 0 0
vdd_absent absent_off 0 pwl(0 0 2u {vdd})

* inputs at the logic levels
vin_low in_low 0 0
vin_high in_high 0 pwl(0 0 2u {vddl})

* vddl present, input low and high
xlow vdd 0 vddl in_low out_low outb_low absent_on present_on twila_shift
xhigh vdd 0 vddl in_high out_high outb_high absent_on present_on twila_shift
cout_low out_low 0 20f
coutb_low outb_low 0 20f
cout_high out_high 0 20f
coutb_high outb_high 0 20f

* vddl absent, detector reading absent
xabsent vdd 0 vddl_none in_low out_absent outb_absent absent_off vddl_none twila_shift
cout_absent out_absent 0 20f
coutb_absent outb_absent 0 20f

.control
set num_threads=1
save v(vdd) v(out_low) v(outb_low) v(out_high) v(outb_high) v(out_absent) v(outb_absent)
tran 10n 10u
meas tran rail avg v(vdd) from=8u to=10u
meas tran out_low_v avg v(out_low) from=8u to=10u
meas tran outb_low_v avg v(outb_low) from=8u to=10u
meas tran out_high_v avg v(out_high) from=8u to=10u
meas tran outb_high_v avg v(outb_high) from=8u to=10u
meas tran out_absent_v avg v(out_absent) from=8u to=10u
meas tran outb_absent_v avg v(outb_absent) from=8u to=10u

* worst distance from the rail each output should sit on
let error = abs(out_low_v)
if abs(rail - outb_low_v) > error
  let error = abs(rail - outb_low_v)
end
if abs(rail - out_high_v) > error
  let error = abs(rail - out_high_v)
end
if abs(outb_high_v) > error
  let error = abs(outb_high_v)
end
if abs(out_absent_v) > error
  let error = abs(out_absent_v)
end
if abs(rail - outb_absent_v) > error
  let error = abs(rail - outb_absent_v)
end
let level_error_mv = error * 1e3
echo "out_low_v = $&out_low_v"
echo "outb_low_v = $&outb_low_v"
echo "out_high_v = $&out_high_v"
echo "outb_high_v = $&outb_high_v"
echo "out_absent_v = $&out_absent_v"
echo "outb_absent_v = $&outb_absent_v"
echo "level_error_mv = $&level_error_mv"
.endc

.end
