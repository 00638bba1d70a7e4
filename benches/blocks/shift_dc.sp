* twila_shift and twila_vddl static levels and supply current, vddl present, at 0 v and floating

.include ../../circuit/twila_shift.spice
.include ../../circuit/twila_vddl.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vsup vdd_source 0 pwl(0 0 10u {vdd})
rsup vdd_source vdd 1
vlogic vddl_source 0 pwl(0 0 10u {vddl})
rlogic vddl_source vddl 1

* logic inputs through 1 kohm
vlow a_low_source 0 0
rlow a_low_source a_low 1k
vhigh a_high_source 0 pwl(0 0 10u {vddl})
rhigh a_high_source a_high 1k

* vddl present, input low and high, one detector for both
vm_det vdd vdd_det 0
vml_det vddl vddl_det 0
xdet vdd_det 0 vddl_det absent_on present_on twila_vddl

vm_on0 vdd vdd_on0 0
xbuf_on0 a_low 0 0 vddl vddl in_on0 sky130_fd_sc_hd__buf_2
xon0 vdd_on0 0 vddl in_on0 out_on0 outb_on0 absent_on present_on twila_shift
cout_on0 out_on0 0 20f
coutb_on0 outb_on0 0 20f

vm_on1 vdd vdd_on1 0
xbuf_on1 a_high 0 0 vddl vddl in_on1 sky130_fd_sc_hd__buf_2
xon1 vdd_on1 0 vddl in_on1 out_on1 outb_on1 absent_on present_on twila_shift
cout_on1 out_on1 0 20f
coutb_on1 outb_on1 0 20f

* vddl held at 0 v
vm_off vdd vdd_off 0
vzero vddl_off 0 0
xbuf_off a_low 0 0 vddl_off vddl_off in_off sky130_fd_sc_hd__buf_2
xdet_off vdd 0 vddl_off absent_off present_off twila_vddl
xoff vdd_off 0 vddl_off in_off out_off outb_off absent_off present_off twila_shift
cout_off out_off 0 20f
coutb_off outb_off 0 20f

* vddl floating, leaking towards vdd, buffer input low and driven high
vm_float0 vdd vdd_float0 0
rfloat0 vdd vddl_float0 1g
xbuf_float0 a_low 0 0 vddl_float0 vddl_float0 in_float0 sky130_fd_sc_hd__buf_2
xdet_float0 vdd 0 vddl_float0 absent_float0 present_float0 twila_vddl
xfloat0 vdd_float0 0 vddl_float0 in_float0 out_float0 outb_float0 absent_float0 present_float0 twila_shift
cout_float0 out_float0 0 20f
coutb_float0 outb_float0 0 20f

vm_float1 vdd vdd_float1 0
rfloat1 vdd vddl_float1 1g
vstale a_stale_source 0 pwl(0 0 10u 1.8)
rstale a_stale_source a_stale 1k
xbuf_float1 a_stale 0 0 vddl_float1 vddl_float1 in_float1 sky130_fd_sc_hd__buf_2
xdet_float1 vdd 0 vddl_float1 absent_float1 present_float1 twila_vddl
xfloat1 vdd_float1 0 vddl_float1 in_float1 out_float1 outb_float1 absent_float1 present_float1 twila_shift
cout_float1 out_float1 0 20f
coutb_float1 outb_float1 0 20f

.control
set num_threads=1
save v(vdd) v(vddl_float0) v(vddl_float1)
+ v(out_on0) v(outb_on0) v(out_on1) v(outb_on1) v(out_off) v(outb_off)
+ v(out_float0) v(outb_float0) v(out_float1) v(outb_float1)
+ i(vm_on0) i(vm_on1) i(vm_off) i(vm_float0) i(vm_float1) i(vm_det) i(vml_det)
tran 20n 60u

* settled levels and currents
meas tran rail avg v(vdd) from=50u to=60u
meas tran out_in0_v avg v(out_on0) from=50u to=60u
meas tran outb_in0_v avg v(outb_on0) from=50u to=60u
meas tran out_in1_v avg v(out_on1) from=50u to=60u
meas tran outb_in1_v avg v(outb_on1) from=50u to=60u
meas tran out_off_v avg v(out_off) from=50u to=60u
meas tran outb_off_v avg v(outb_off) from=50u to=60u
meas tran out_float0_v avg v(out_float0) from=50u to=60u
meas tran outb_float0_v avg v(outb_float0) from=50u to=60u
meas tran out_float1_v avg v(out_float1) from=50u to=60u
meas tran outb_float1_v avg v(outb_float1) from=50u to=60u
meas tran vddl_float0_v avg v(vddl_float0) from=50u to=60u
meas tran vddl_float1_v avg v(vddl_float1) from=50u to=60u
meas tran idd_in0 avg i(vm_on0) from=50u to=60u
meas tran idd_in1 avg i(vm_on1) from=50u to=60u
meas tran idd_off avg i(vm_off) from=50u to=60u
meas tran idd_float0 avg i(vm_float0) from=50u to=60u
meas tran idd_float1 avg i(vm_float1) from=50u to=60u
meas tran idd_detector avg i(vm_det) from=50u to=60u
meas tran iddl_detector avg i(vml_det) from=50u to=60u

* worst level error against the rail it should sit on
let on_error = abs(out_in0_v)
if abs(rail - outb_in0_v) > on_error
  let on_error = abs(rail - outb_in0_v)
end
if abs(rail - out_in1_v) > on_error
  let on_error = abs(rail - out_in1_v)
end
if abs(outb_in1_v) > on_error
  let on_error = abs(outb_in1_v)
end
let off_error = abs(out_off_v)
if abs(rail - outb_off_v) > off_error
  let off_error = abs(rail - outb_off_v)
end
if abs(out_float0_v) > off_error
  let off_error = abs(out_float0_v)
end
if abs(rail - outb_float0_v) > off_error
  let off_error = abs(rail - outb_float0_v)
end
if abs(out_float1_v) > off_error
  let off_error = abs(out_float1_v)
end
if abs(rail - outb_float1_v) > off_error
  let off_error = abs(rail - outb_float1_v)
end

let idd_on = abs(idd_in0)
if abs(idd_in1) > idd_on
  let idd_on = abs(idd_in1)
end
let idd_absent = abs(idd_off)
if abs(idd_float0) > idd_absent
  let idd_absent = abs(idd_float0)
end
if abs(idd_float1) > idd_absent
  let idd_absent = abs(idd_float1)
end

let idd_in0_ua = idd_in0 * 1e6
let idd_in1_ua = idd_in1 * 1e6
let idd_off_ua = idd_off * 1e6
let idd_float0_ua = idd_float0 * 1e6
let idd_float1_ua = idd_float1 * 1e6
let idd_on_ua = idd_on * 1e6
let idd_absent_ua = idd_absent * 1e6
let detector_idd_ua = abs(idd_detector) * 1e6
let detector_iddl_ua = abs(iddl_detector) * 1e6
let on_error_mv = on_error * 1e3
let off_error_mv = off_error * 1e3
echo "idd_in0_ua = $&idd_in0_ua"
echo "idd_in1_ua = $&idd_in1_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "idd_float0_ua = $&idd_float0_ua"
echo "idd_float1_ua = $&idd_float1_ua"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_absent_ua = $&idd_absent_ua"
echo "detector_idd_ua = $&detector_idd_ua"
echo "detector_iddl_ua = $&detector_iddl_ua"
echo "on_error_mv = $&on_error_mv"
echo "off_error_mv = $&off_error_mv"
.endc

.end
