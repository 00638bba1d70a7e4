TWILA load block alone, tap follower error with the output forced
* bias lines as twila_diff and twila_ptat make them: each is a kit pfet diode at its unit's
* current, so the load's mirrors see the gate voltages of the whole circuit

vdd vdd 0 pwl(0 0 20u {vdd})
vforce out 0 pwl(0 0.19 60u 0.19 160u 1.19 200u 1.19)
btemp celsius 0 v=temper

* ibg: twila_diff's four bias units take the host's 20 ua
xbias ibg ibg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4 ad=20 as=20 pd=41 ps=41
ibias ibg 0 pwl(0 0 20u 20u)
* vbpc: the cascode bias diode at 5 ua
xcasc vbpc vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=3 ps=3
icasc vbpc 0 pwl(0 0 20u 5u)
* vptp: one i_ptat unit at 2.5 ua, proportional to absolute temperature
xptat vptp vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
bptat vptp 0 i=2.5u*(temper + 273.15)/300.15*min(time/20u, 1)
vptpc vptpc 0 0

* slope code 8 at the shifters' vdd levels: a set bit drives s high and sb low
vs0 s0 0 0
vs0b s0b 0 pwl(0 0 20u {vdd})
vs1 s1 0 0
vs1b s1b 0 pwl(0 0 20u {vdd})
vs2 s2 0 0
vs2b s2b 0 pwl(0 0 20u {vdd})
vs3 s3 0 pwl(0 0 20u {vdd})
vs3b s3b 0 0
vpd pd 0 0
vpdb pdb 0 pwl(0 0 20u {vdd})

xdut vdd 0 out ibg vbpc vptp vptpc vlc s0 s0b s1 s1b s2 s2b s3 s3b pd pdb twila_load

.save v(out) v(celsius) v(xdut.ta) v(xdut.pa) v(xdut.tb) v(xdut.pb) v(xdut.sa8) v(xdut.ba)

.control
set num_threads=1
tran 0.2u 200u
let last = length(time) - 1

* the string must carry its design i_ptat, or the figure belongs to another operating point
let v_ptat = v(xdut.sa8) - v(xdut.ba)
let v_ptat_design = 0.5727 * (v(celsius) + 273.15) / 300.15
let state_ratio = v_ptat[last] / v_ptat_design[last]
if state_ratio < 0.75 or state_ratio > 1.25
  echo "the load's string is at $&state_ratio of its design v_ptat; no figures"
else
  let window = time ge 50u
  let error_a = abs(v(xdut.pa) - v(xdut.ta)) * window
  let error_b = abs(v(xdut.pb) - v(xdut.tb)) * window
  let tap_error_mv = 1000 * max(vecmax(error_a), vecmax(error_b))
  echo "tap_error_mv = $&tap_error_mv"
end
.endc
.end
