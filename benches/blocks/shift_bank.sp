* eleven twila_shift and their twila_vddl at the reset codes, pd low and high: supply current from vdd and vddl

.include ../../circuit/twila_shift.spice
.include ../../circuit/twila_vddl.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies; the buffers that drive the inputs have their own vddl source, so the
* meters see the shifters and the detector alone
vsup vdd 0 pwl(0 0 10u {vdd})
vlogic vddl 0 pwl(0 0 10u {vddl})
vdrive vddl_drive 0 pwl(0 0 10u {vddl})

* pd low
vm_run vdd vdd_run 0
vml_run vddl vddl_run 0
xdet_run vdd_run 0 vddl_run absent_run present_run twila_vddl
xbuf_gain0_run 0 0 0 vddl_drive vddl_drive gain0_run sky130_fd_sc_hd__buf_2
xsh_gain0_run vdd_run 0 vddl_run gain0_run h_gain0_run hb_gain0_run absent_run present_run twila_shift
ch_gain0_run h_gain0_run 0 50f
chb_gain0_run hb_gain0_run 0 50f
xbuf_gain1_run 0 0 0 vddl_drive vddl_drive gain1_run sky130_fd_sc_hd__buf_2
xsh_gain1_run vdd_run 0 vddl_run gain1_run h_gain1_run hb_gain1_run absent_run present_run twila_shift
ch_gain1_run h_gain1_run 0 50f
chb_gain1_run hb_gain1_run 0 50f
xbuf_gain2_run 0 0 0 vddl_drive vddl_drive gain2_run sky130_fd_sc_hd__buf_2
xsh_gain2_run vdd_run 0 vddl_run gain2_run h_gain2_run hb_gain2_run absent_run present_run twila_shift
ch_gain2_run h_gain2_run 0 50f
chb_gain2_run hb_gain2_run 0 50f
xbuf_gain3_run vddl_drive 0 0 vddl_drive vddl_drive gain3_run sky130_fd_sc_hd__buf_2
xsh_gain3_run vdd_run 0 vddl_run gain3_run h_gain3_run hb_gain3_run absent_run present_run twila_shift
ch_gain3_run h_gain3_run 0 50f
chb_gain3_run hb_gain3_run 0 50f
xbuf_slope0_run 0 0 0 vddl_drive vddl_drive slope0_run sky130_fd_sc_hd__buf_2
xsh_slope0_run vdd_run 0 vddl_run slope0_run h_slope0_run hb_slope0_run absent_run present_run twila_shift
ch_slope0_run h_slope0_run 0 50f
chb_slope0_run hb_slope0_run 0 50f
xbuf_slope1_run 0 0 0 vddl_drive vddl_drive slope1_run sky130_fd_sc_hd__buf_2
xsh_slope1_run vdd_run 0 vddl_run slope1_run h_slope1_run hb_slope1_run absent_run present_run twila_shift
ch_slope1_run h_slope1_run 0 50f
chb_slope1_run hb_slope1_run 0 50f
xbuf_slope2_run 0 0 0 vddl_drive vddl_drive slope2_run sky130_fd_sc_hd__buf_2
xsh_slope2_run vdd_run 0 vddl_run slope2_run h_slope2_run hb_slope2_run absent_run present_run twila_shift
ch_slope2_run h_slope2_run 0 50f
chb_slope2_run hb_slope2_run 0 50f
xbuf_slope3_run vddl_drive 0 0 vddl_drive vddl_drive slope3_run sky130_fd_sc_hd__buf_2
xsh_slope3_run vdd_run 0 vddl_run slope3_run h_slope3_run hb_slope3_run absent_run present_run twila_shift
ch_slope3_run h_slope3_run 0 50f
chb_slope3_run hb_slope3_run 0 50f
xbuf_sel_ptat_run 0 0 0 vddl_drive vddl_drive sel_ptat_run sky130_fd_sc_hd__buf_2
xsh_sel_ptat_run vdd_run 0 vddl_run sel_ptat_run h_sel_ptat_run hb_sel_ptat_run absent_run present_run twila_shift
ch_sel_ptat_run h_sel_ptat_run 0 50f
chb_sel_ptat_run hb_sel_ptat_run 0 50f
xbuf_sel_idiff_run 0 0 0 vddl_drive vddl_drive sel_idiff_run sky130_fd_sc_hd__buf_2
xsh_sel_idiff_run vdd_run 0 vddl_run sel_idiff_run h_sel_idiff_run hb_sel_idiff_run absent_run present_run twila_shift
ch_sel_idiff_run h_sel_idiff_run 0 50f
chb_sel_idiff_run hb_sel_idiff_run 0 50f
xbuf_pd_run 0 0 0 vddl_drive vddl_drive pd_run sky130_fd_sc_hd__buf_2
xsh_pd_run vdd_run 0 vddl_run pd_run h_pd_run hb_pd_run absent_run present_run twila_shift
ch_pd_run h_pd_run 0 50f
chb_pd_run hb_pd_run 0 50f

* pd high
vm_pd vdd vdd_pd 0
vml_pd vddl vddl_pd 0
xdet_pd vdd_pd 0 vddl_pd absent_pd present_pd twila_vddl
xbuf_gain0_pd 0 0 0 vddl_drive vddl_drive gain0_pd sky130_fd_sc_hd__buf_2
xsh_gain0_pd vdd_pd 0 vddl_pd gain0_pd h_gain0_pd hb_gain0_pd absent_pd present_pd twila_shift
ch_gain0_pd h_gain0_pd 0 50f
chb_gain0_pd hb_gain0_pd 0 50f
xbuf_gain1_pd 0 0 0 vddl_drive vddl_drive gain1_pd sky130_fd_sc_hd__buf_2
xsh_gain1_pd vdd_pd 0 vddl_pd gain1_pd h_gain1_pd hb_gain1_pd absent_pd present_pd twila_shift
ch_gain1_pd h_gain1_pd 0 50f
chb_gain1_pd hb_gain1_pd 0 50f
xbuf_gain2_pd 0 0 0 vddl_drive vddl_drive gain2_pd sky130_fd_sc_hd__buf_2
xsh_gain2_pd vdd_pd 0 vddl_pd gain2_pd h_gain2_pd hb_gain2_pd absent_pd present_pd twila_shift
ch_gain2_pd h_gain2_pd 0 50f
chb_gain2_pd hb_gain2_pd 0 50f
xbuf_gain3_pd vddl_drive 0 0 vddl_drive vddl_drive gain3_pd sky130_fd_sc_hd__buf_2
xsh_gain3_pd vdd_pd 0 vddl_pd gain3_pd h_gain3_pd hb_gain3_pd absent_pd present_pd twila_shift
ch_gain3_pd h_gain3_pd 0 50f
chb_gain3_pd hb_gain3_pd 0 50f
xbuf_slope0_pd 0 0 0 vddl_drive vddl_drive slope0_pd sky130_fd_sc_hd__buf_2
xsh_slope0_pd vdd_pd 0 vddl_pd slope0_pd h_slope0_pd hb_slope0_pd absent_pd present_pd twila_shift
ch_slope0_pd h_slope0_pd 0 50f
chb_slope0_pd hb_slope0_pd 0 50f
xbuf_slope1_pd 0 0 0 vddl_drive vddl_drive slope1_pd sky130_fd_sc_hd__buf_2
xsh_slope1_pd vdd_pd 0 vddl_pd slope1_pd h_slope1_pd hb_slope1_pd absent_pd present_pd twila_shift
ch_slope1_pd h_slope1_pd 0 50f
chb_slope1_pd hb_slope1_pd 0 50f
xbuf_slope2_pd 0 0 0 vddl_drive vddl_drive slope2_pd sky130_fd_sc_hd__buf_2
xsh_slope2_pd vdd_pd 0 vddl_pd slope2_pd h_slope2_pd hb_slope2_pd absent_pd present_pd twila_shift
ch_slope2_pd h_slope2_pd 0 50f
chb_slope2_pd hb_slope2_pd 0 50f
xbuf_slope3_pd vddl_drive 0 0 vddl_drive vddl_drive slope3_pd sky130_fd_sc_hd__buf_2
xsh_slope3_pd vdd_pd 0 vddl_pd slope3_pd h_slope3_pd hb_slope3_pd absent_pd present_pd twila_shift
ch_slope3_pd h_slope3_pd 0 50f
chb_slope3_pd hb_slope3_pd 0 50f
xbuf_sel_ptat_pd 0 0 0 vddl_drive vddl_drive sel_ptat_pd sky130_fd_sc_hd__buf_2
xsh_sel_ptat_pd vdd_pd 0 vddl_pd sel_ptat_pd h_sel_ptat_pd hb_sel_ptat_pd absent_pd present_pd twila_shift
ch_sel_ptat_pd h_sel_ptat_pd 0 50f
chb_sel_ptat_pd hb_sel_ptat_pd 0 50f
xbuf_sel_idiff_pd 0 0 0 vddl_drive vddl_drive sel_idiff_pd sky130_fd_sc_hd__buf_2
xsh_sel_idiff_pd vdd_pd 0 vddl_pd sel_idiff_pd h_sel_idiff_pd hb_sel_idiff_pd absent_pd present_pd twila_shift
ch_sel_idiff_pd h_sel_idiff_pd 0 50f
chb_sel_idiff_pd hb_sel_idiff_pd 0 50f
xbuf_pd_pd vddl_drive 0 0 vddl_drive vddl_drive pd_pd sky130_fd_sc_hd__buf_2
xsh_pd_pd vdd_pd 0 vddl_pd pd_pd h_pd_pd hb_pd_pd absent_pd present_pd twila_shift
ch_pd_pd h_pd_pd 0 50f
chb_pd_pd hb_pd_pd 0 50f

.control
set num_threads=1
save i(vm_run) i(vml_run) i(vm_pd) i(vml_pd) v(h_pd_run) v(h_pd_pd) v(h_gain3_pd)
tran 20n 60u

meas tran idd_run avg i(vm_run) from=50u to=60u
meas tran iddl_run avg i(vml_run) from=50u to=60u
meas tran idd_pd avg i(vm_pd) from=50u to=60u
meas tran iddl_pd avg i(vml_pd) from=50u to=60u
meas tran pdh_run_v avg v(h_pd_run) from=50u to=60u
meas tran pdh_pd_v avg v(h_pd_pd) from=50u to=60u
meas tran gain3_pd_v avg v(h_gain3_pd) from=50u to=60u

* magnitudes: the meters read current into the block as negative
let bank_idd_run_ua = abs(idd_run) * 1e6
let bank_iddl_run_ua = abs(iddl_run) * 1e6
let bank_idd_pd_ua = abs(idd_pd) * 1e6
let bank_iddl_pd_ua = abs(iddl_pd) * 1e6
echo "bank_idd_run_ua = $&bank_idd_run_ua"
echo "bank_iddl_run_ua = $&bank_iddl_run_ua"
echo "bank_idd_pd_ua = $&bank_idd_pd_ua"
echo "bank_iddl_pd_ua = $&bank_iddl_pd_ua"
.endc

.end
