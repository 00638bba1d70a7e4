TWILA start-up from supply ramps of 1 us, 20 us and 1 ms, against a run whose PTAT core starts by .ic
.include ../circuit/twila.spice
.include harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0
rpin rail pin 10meg
vrail rail 0 50

.param reference=0 ramp=20u ic_gate=0 ic_vptp=0
vdd vdd 0 pwl(0 {vdd*reference} {ramp} {vdd})
vddl vddl 0 pwl(0 {vddl*reference} {ramp} {vddl})
.ic v(xdut.xptat.gn)={ic_gate} v(xdut.vptp)={ic_vptp}

* design string voltage, 5 uA of i_ptat through 124 kohm at 27 c, proportional to t
btemp design 0 v = 0.622*(temper + 273.15)/300.15

.control
set num_threads=1
save v(out) v(design) v(xdut.xload.sb15) v(xdut.xload.bb) v(xdut.xptat.gn) v(xdut.vptp)

* ramps from zero, each run 40 us past its ramp; the first is judged on its core current
* before the reference runs, so a core that never starts costs one run
set failures = 0
set failed = ""
set worst = 0
set have_reference = 0
foreach ramp 1u 20u 1m
  alterparam reference = 0
  alterparam ic_gate = 0
  alterparam ic_vptp = 0
  alterparam ramp = $ramp
  reset
  let stop = $ramp + 40u
  let start = stop - 5u
  let tmax = 50n
  if $ramp > 100u
    let tmax = 500n
  end
  set stop = "$&stop"
  set start = "$&start"
  set tmax = "$&tmax"
  tran 50n $stop 0 $tmax
  set ramp_plot = $curplot
  meas tran top avg v(xdut.xload.sb15) from=$start to=$stop
  meas tran foot avg v(xdut.xload.bb) from=$start to=$stop
  meas tran design_end avg v(design) from=$start to=$stop
  let ratio = (top - foot)/design_end
  echo "i_ptat_ratio_ramp_$ramp = $&ratio"
  let bad = 1
  if ratio < 0.75 or ratio > 1.25
    echo "startup: i_ptat is $&ratio of design after the $ramp ramp"
  else
    if $have_reference = 0
      * reference run, full supply from t = 0 and the core held at the state that this ramp
      * settled to; an operating point of the whole circuit is not used, because at some
      * corners ngspice finds one only through its slow transient fallback
      meas tran gate_end avg v(xdut.xptat.gn) from=$start to=$stop
      meas tran vptp_end avg v(xdut.vptp) from=$start to=$stop
      alterparam reference = 1
      alterparam ramp = 20u
      alterparam ic_gate = $&gate_end
      alterparam ic_vptp = $&vptp_end
      reset
      tran 50n 40u 0 50n
      meas tran vref avg v(out) from=35u to=40u
      meas tran top_ref avg v(xdut.xload.sb15) from=35u to=40u
      meas tran foot_ref avg v(xdut.xload.bb) from=35u to=40u
      meas tran design_ref avg v(design) from=35u to=40u
      let ratio_ref = (top_ref - foot_ref)/design_ref
      set vref_value = "$&vref"
      echo "i_ptat_ratio_reference = $&ratio_ref"
      set have_reference = 1
      if ratio_ref < 0.75 or ratio_ref > 1.25
        set failures = 1
        set failed = " reference"
      end
      setplot $ramp_plot
    end
    let outside = abs(v(out) - $vref_value) gt 0.01
    let last = vecmax(time*outside)
    let startup = max(0, last - $ramp)*1e6
    if last > $start
      echo "startup: the output after the $ramp ramp is still 10 mV off the reference at the end of the run"
    else
      echo "startup_us_ramp_$ramp = $&startup"
      let bad = 0
      if startup > $worst
        set worst = "$&startup"
      end
    end
  end
  if bad > 0
    let count = $failures + 1
    set failures = "$&count"
    set failed = "$failed $ramp"
    * one failed ramp already leaves the row without a figure, so the longer ramps are not run
    echo "startup: the ramps after $ramp are not run"
    break
  end
end

if $failures = 0
  echo "startup_us = $worst"
else
  echo "startup: failed at$failed, no start-up time printed"
end
.endc
.end
