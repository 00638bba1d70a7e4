* twila_shift outputs through power-up, vdd before vddl and the reverse, bit at 1, each with its own twila_vddl

.include ../../circuit/twila_shift.spice
.include ../../circuit/twila_vddl.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* vdd first over 10 us, vddl at 40 us, vddl down again at 70 us
vsup1 vdd1_source 0 pwl(0 0 10u {vdd})
rsup1 vdd1_source vdd1 1
vlogic1 vddl1_source 0 pwl(0 0 40u 0 50u {vddl} 70u {vddl} 72u 0)
rlogic1 vddl1_source vddl1 1
ra1 vddl1 a1 1k
xbuf1 a1 0 0 vddl1 vddl1 in1 sky130_fd_sc_hd__buf_2
xdet1 vdd1 0 vddl1 absent1 present1 twila_vddl
xdut1 vdd1 0 vddl1 in1 out1 outb1 absent1 present1 twila_shift
cout1 out1 0 100f
coutb1 outb1 0 100f

* vdd first in 200 ns
vsup2 vdd2_source 0 pwl(0 0 0.2u {vdd})
rsup2 vdd2_source vdd2 1
vlogic2 vddl2_source 0 pwl(0 0 40u 0 50u {vddl})
rlogic2 vddl2_source vddl2 1
ra2 vddl2 a2 1k
xbuf2 a2 0 0 vddl2 vddl2 in2 sky130_fd_sc_hd__buf_2
xdet2 vdd2 0 vddl2 absent2 present2 twila_vddl
xdut2 vdd2 0 vddl2 in2 out2 outb2 absent2 present2 twila_shift
cout2 out2 0 100f
coutb2 outb2 0 100f

* vddl first, vdd at 40 us
vsup3 vdd3_source 0 pwl(0 0 40u 0 50u {vdd})
rsup3 vdd3_source vdd3 1
vlogic3 vddl3_source 0 pwl(0 0 10u {vddl})
rlogic3 vddl3_source vddl3 1
ra3 vddl3 a3 1k
xbuf3 a3 0 0 vddl3 vddl3 in3 sky130_fd_sc_hd__buf_2
xdet3 vdd3 0 vddl3 absent3 present3 twila_vddl
xdut3 vdd3 0 vddl3 in3 out3 outb3 absent3 present3 twila_shift
cout3 out3 0 100f
coutb3 outb3 0 100f

.control
set num_threads=1
save v(vdd1) v(vddl1) v(out1) v(outb1) v(vdd2) v(out2) v(outb2) v(vdd3) v(vddl3) v(out3) v(outb3)
tran 10n 100u

meas tran rail avg v(vdd1) from=30u to=38u
let half = rail / 2

* vdd first: during the vdd ramp, with vddl absent, with both, after vddl falls
meas tran vdd_first_ramp_out_max_v max v(out1) from=0 to=12u
meas tran vdd_first_absent_out_max_v max v(out1) from=12u to=40u
meas tran vdd_first_absent_outb_min_v min v(outb1) from=12u to=40u
meas tran vdd_first_both_out_v avg v(out1) from=60u to=68u
meas tran vdd_first_both_outb_v avg v(outb1) from=60u to=68u
meas tran vdd_first_dropped_out_v avg v(out1) from=90u to=100u
meas tran vdd_first_dropped_outb_v avg v(outb1) from=90u to=100u
meas tran release_time when v(out1)=half rise=1 td=40u
meas tran vddl_release_v find v(vddl1) at=release_time
meas tran drop_time when v(out1)=half fall=1 td=70u
meas tran vddl_drop_v find v(vddl1) at=drop_time

* fast vdd ramp
meas tran fast_ramp_out_max_v max v(out2) from=0 to=40u
meas tran fast_ramp_outb_min_v min v(outb2) from=1u to=40u

* vddl first
meas tran vddl_first_absent_out_max_v max v(out3) from=0 to=40u
meas tran vddl_first_both_out_v avg v(out3) from=60u to=100u
meas tran vddl_first_both_outb_v avg v(outb3) from=60u to=100u
.endc

.end
