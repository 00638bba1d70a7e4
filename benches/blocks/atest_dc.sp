* twila_atest replica v_ptat, i_diff gate resistance, leakage and load on out

.include ../../circuit/twila_atest.spice

* supply and control levels
vsup vdd 0 {vdd}
vone one_source 0 {vdd}
rone one_source one 1k
vzero zero_source 0 0
rzero zero_source zero 1k

* cascode gate, as the load's own diode makes it
xvlc vlc vlc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 ad=2 as=2 pd=5 ps=5
ivlc vlc 0 2.5u

* i_ptat bias
* vptp is servoed until the bias copy carries 2.5 ua per unit scaled with absolute
* temperature, so the bench needs no copy of the unit size
vsense vdd vdd_bias 0
xbias vdd_bias 0 out_hold atest_bias vptp vlc zero one zero one zero one zero one zero one one zero zero one twila_atest
bservo vptp_raw 0 v = v(vdd) - 1.0 - 1e8 * (5u * (temper + 273.15) / 300.15 - i(vsense))
rservo vptp_raw vptp 1k
cservo vptp 0 10p
rmeter_bias atest_bias 0 1g

* out of the copies whose i_diff gate is off
vhold out_hold_source 0 0.7
rhold out_hold_source out_hold 40k

* v_ptat mode, codes 0, 8 and 15, read by a 1 gohm voltmeter
vm_code0 vdd vdd_code0 0
xcode0 vdd_code0 0 out_hold atest_code0 vptp vlc one zero zero one zero one zero one zero one zero one zero one twila_atest
rmeter_code0 atest_code0 0 1g
vm_code8 vdd vdd_code8 0
xcode8 vdd_code8 0 out_hold atest_code8 vptp vlc one zero zero one zero one zero one zero one one zero zero one twila_atest
rmeter_code8 atest_code8 0 1g
vm_code15 vdd vdd_code15 0
xcode15 vdd_code15 0 out_hold atest_code15 vptp vlc one zero zero one one zero one zero one zero one zero zero one twila_atest
rmeter_code15 atest_code15 0 1g

* i_diff mode, tester holds atest, out 5 mv above it
vforce_r02 atest_r02 0 0.2
vout_r02 out_r02 0 0.205
xron02 vdd 0 out_r02 atest_r02 vptp vlc zero one one zero zero one zero one zero one one zero zero one twila_atest
vforce_r07 atest_r07 0 0.7
vout_r07 out_r07 0 0.705
xron07 vdd 0 out_r07 atest_r07 vptp vlc zero one one zero zero one zero one zero one one zero zero one twila_atest
vforce_r15 atest_r15 0 1.5
vout_r15 out_r15 0 1.505
xron15 vdd 0 out_r15 atest_r15 vptp vlc zero one one zero zero one zero one zero one one zero zero one twila_atest

* both selects low, atest and out forced apart both ways
vforce_up atest_up 0 1.5
vout_up out_up 0 0
xoffup vdd 0 out_up atest_up vptp vlc zero one zero one zero one zero one zero one one zero zero one twila_atest
vforce_down atest_down 0 0
vout_down out_down 0 1.5
xoffdown vdd 0 out_down atest_down vptp vlc zero one zero one zero one zero one zero one one zero zero one twila_atest

* capacitance on out, gate off and on, atest open
vac_off out_cap_off 0 dc 0.7 ac 1
xcapoff vdd 0 out_cap_off atest_cap_off vptp vlc zero one zero one zero one zero one zero one one zero zero one twila_atest
rmeter_off atest_cap_off 0 1g
vac_on out_cap_on 0 dc 0.7 ac 1
xcapon vdd 0 out_cap_on atest_cap_on vptp vlc zero one one zero zero one zero one zero one one zero zero one twila_atest
rmeter_on atest_cap_on 0 1g

.control
set num_threads=1
op
let i_unit_ua = i(vsense) / 2 * 1e6
let idd_ua = i(vm_code8) * 1e6
let v_ptat_code0 = v(atest_code0)
let v_ptat_code8 = v(atest_code8)
let v_ptat_code15 = v(atest_code15)
let v_ptat_step_mv = (v_ptat_code15 - v_ptat_code0) / 15 * 1e3
let r_read_kohm = (v(xcode8.t8) - v(atest_code8)) / (v(atest_code8) / 1e9) / 1e3
let ron_idiff_ohm_02 = 0.005 / abs(i(vforce_r02))
let ron_idiff_ohm_07 = 0.005 / abs(i(vforce_r07))
let ron_idiff_ohm_15 = 0.005 / abs(i(vforce_r15))
let leak_up = abs(i(vforce_up))
let leak_down = abs(i(vforce_down))
let off_leak_na = leak_up * 1e9
if leak_down > leak_up
  let off_leak_na = leak_down * 1e9
end
let out_up = abs(i(vout_up))
let out_down = abs(i(vout_down))
let out_leak_na = out_up * 1e9
if out_down > out_up
  let out_leak_na = out_down * 1e9
end
echo "i_unit_ua = $&i_unit_ua"
echo "idd_ua = $&idd_ua"
echo "v_ptat_code0 = $&v_ptat_code0"
echo "v_ptat_code8 = $&v_ptat_code8"
echo "v_ptat_code15 = $&v_ptat_code15"
echo "v_ptat_step_mv = $&v_ptat_step_mv"
echo "r_read_kohm = $&r_read_kohm"
echo "ron_idiff_ohm = $&ron_idiff_ohm_02 at 0.2 v"
echo "ron_idiff_02_ohm = $&ron_idiff_ohm_02"
echo "ron_idiff_ohm = $&ron_idiff_ohm_07 at 0.7 v"
echo "ron_idiff_07_ohm = $&ron_idiff_ohm_07"
echo "ron_idiff_ohm = $&ron_idiff_ohm_15 at 1.5 v"
echo "ron_idiff_15_ohm = $&ron_idiff_ohm_15"
echo "off_leak_na = $&off_leak_na"
echo "out_leak_na = $&out_leak_na"

ac lin 1 1meg 1meg
let cout_off_pf = abs(imag(i(vac_off))) / (2 * pi * 1e6) * 1e12
let cout_on_pf = abs(imag(i(vac_on))) / (2 * pi * 1e6) * 1e12
echo "cout_off_pf = $&cout_off_pf"
echo "cout_on_pf = $&cout_on_pf"
.endc

.end
