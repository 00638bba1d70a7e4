TWILA power-up waveforms of the bias core and the output after one supply ramp
.include ../../circuit/twila.spice
.include ../harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0
rpin rail pin 10meg
vrail rail 0 50

.param ramp=1u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddl vddl 0 pwl(0 0 {ramp} {vddl})
* the ramp, readable in .control
.csparam ramp_length={ramp}
btemp design 0 v = 0.622*(temper + 273.15)/300.15

.control
set num_threads=1
save v(out) v(xdut.xptat.sg) v(xdut.vptp) v(xdut.vptpc) v(xdut.vbgp) v(xdut.xdiff.gc) v(xdut.xdiff.x) v(xdut.xdiff.nr) v(xdut.xdiff.n1) v(xdut.xdiff.s2) v(xdut.vbpc) v(xdut.xload.ga) v(xdut.xload.mid) v(design) v(xdut.xload.sb15) v(xdut.xload.bb)
let stop = ramp_length + 40u
set ramp = "$&ramp_length"
set stop = "$&stop"
tran 20n $stop 0 20n
let ratio = (v(xdut.xload.sb15) - v(xdut.xload.bb))/v(design)
foreach offset 0 0.5u 1u 1.5u 2u 3u 4u 5u 6u 7u 8u 9u 10u 11u 12u 15u 20u 30u 39u
  let at = ramp_length + $offset
  set at = "$&at"
  set line = "t-ramp=$offset"
  meas tran m find v(out) at=$at
  set line = "$line out=$&m"
  meas tran m find ratio at=$at
  set line = "$line ratio=$&m"
  meas tran m find v(xdut.xptat.sg) at=$at
  set line = "$line sg=$&m"
  meas tran m find v(xdut.vptp) at=$at
  set line = "$line vptp=$&m"
  meas tran m find v(xdut.vptpc) at=$at
  set line = "$line vptpc=$&m"
  meas tran m find v(xdut.vbgp) at=$at
  set line = "$line vbgp=$&m"
  meas tran m find v(xdut.xdiff.gc) at=$at
  set line = "$line gc=$&m"
  meas tran m find v(xdut.xdiff.x) at=$at
  set line = "$line x=$&m"
  meas tran m find v(xdut.xdiff.nr) at=$at
  set line = "$line nr=$&m"
  meas tran m find v(xdut.xdiff.n1) at=$at
  set line = "$line n1=$&m"
  meas tran m find v(xdut.xdiff.s2) at=$at
  set line = "$line s2=$&m"
  meas tran m find v(xdut.vbpc) at=$at
  set line = "$line vbpc=$&m"
  meas tran m find v(xdut.xload.ga) at=$at
  set line = "$line ga=$&m"
  meas tran m find v(xdut.xload.mid) at=$at
  set line = "$line mid=$&m"
  echo $line
end
.endc
.end
