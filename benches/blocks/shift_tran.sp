* twila_shift delay for both edges from a sky130_fd_sc_hd buffer on vddl

.include ../../circuit/twila_shift.spice
.include ../../circuit/twila_vddl.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vsup vdd_source 0 pwl(0 0 10u {vdd})
rsup vdd_source vdd 1
vlogic vddl_source 0 pwl(0 0 10u {vddl})
rlogic vddl_source vddl 1

* 1 ns logic edges through 1 kohm, a second buffer loads the first
va a_source 0 pwl(0 0 20u 0 20.001u {vddl} 30u {vddl} 30.001u 0)
ra a_source a 1k
xdrive a 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
xfanout in 0 0 vddl vddl spare sky130_fd_sc_hd__buf_1
cspare spare 0 5f

xdet vdd 0 vddl absent present twila_vddl
xdut vdd 0 vddl in out outb absent present twila_shift
cout out 0 100f
coutb outb 0 100f

.control
set num_threads=1
save v(vdd) v(vddl) v(in) v(out) v(outb)
tran 0.1n 40u

meas tran rail avg v(vdd) from=15u to=19u
meas tran logic avg v(vddl) from=15u to=19u
let half = rail / 2
let half_logic = logic / 2
meas tran rise_out trig v(in) val=half_logic rise=1 td=15u targ v(out) val=half rise=1 td=15u
meas tran fall_out trig v(in) val=half_logic fall=1 td=15u targ v(out) val=half fall=1 td=15u
meas tran rise_outb trig v(in) val=half_logic rise=1 td=15u targ v(outb) val=half fall=1 td=15u
meas tran fall_outb trig v(in) val=half_logic fall=1 td=15u targ v(outb) val=half rise=1 td=15u
meas tran out_high_v avg v(out) from=27u to=29u
meas tran out_low_v avg v(out) from=37u to=39u

let delay_rise_ns = rise_out * 1e9
let delay_fall_ns = fall_out * 1e9
let delay_rise_outb_ns = rise_outb * 1e9
let delay_fall_outb_ns = fall_outb * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_outb_ns = $&delay_rise_outb_ns"
echo "delay_fall_outb_ns = $&delay_fall_outb_ns"
.endc

.end
