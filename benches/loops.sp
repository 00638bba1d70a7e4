TWILA local loops, overshoot of each loop's output for a small current step into the loop
.include ../circuit/twila.spice
.include harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0
rpin rail pin 10meg
vrail rail 0 50

vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})

* steps of about 2 % of each node's branch current through 10 mohm, one 30 us window a loop after 60 us of power-up
* each source starts at its node's own voltage, taken from a first power-up run, so no current flows before the step
.param width=15u edge=10n
.param v_gn=0 v_vptp=0 v_vbgp=0 v_gc=0 v_pa=0 v_pb=0
vstep_gn step_gn 0 pulse({v_gn} {v_gn+0.5} 60u {edge} {edge} {width} 1)
rstep_gn step_gn xdut.xptat.gn 10meg
vstep_vptp step_vptp 0 pulse({v_vptp} {v_vptp+0.5} 90u {edge} {edge} {width} 1)
rstep_vptp step_vptp xdut.vptp 10meg
vstep_vbgp step_vbgp 0 pulse({v_vbgp} {v_vbgp+0.25} 120u {edge} {edge} {width} 1)
rstep_vbgp step_vbgp xdut.vbgp 10meg
vstep_gc step_gc 0 pulse({v_gc} {v_gc+2} 150u {edge} {edge} {width} 1)
rstep_gc step_gc xdut.xdiff.gc 10meg
vstep_pa step_pa 0 pulse({v_pa} {v_pa+3} 180u {edge} {edge} {width} 1)
rstep_pa step_pa xdut.xload.pa 10meg
vstep_pb step_pb 0 pulse({v_pb} {v_pb+3} 210u {edge} {edge} {width} 1)
rstep_pb step_pb xdut.xload.pb 10meg

.control
set num_threads=1
save v(xdut.xptat.gn) v(xdut.vptp) v(xdut.vbgp) v(xdut.xdiff.gc) v(xdut.xload.pa) v(xdut.xload.pb) v(xdut.xload.qa) v(xdut.xload.qb)

* power-up alone, for the nodes' own voltages
tran 20n 60u 0 50n
meas tran level_gn find v(xdut.xptat.gn) at=60u
meas tran level_vptp find v(xdut.vptp) at=60u
meas tran level_vbgp find v(xdut.vbgp) at=60u
meas tran level_gc find v(xdut.xdiff.gc) at=60u
meas tran level_pa find v(xdut.xload.pa) at=60u
meas tran level_pb find v(xdut.xload.pb) at=60u
alterparam v_gn = $&level_gn
alterparam v_vptp = $&level_vptp
alterparam v_vbgp = $&level_vbgp
alterparam v_gc = $&level_gc
alterparam v_pa = $&level_pa
alterparam v_pb = $&level_pb
reset

* the same power-up, then the steps
tran 10n 240u 0 20n
let node_ptat_gn = v(xdut.xptat.gn)
let node_ptat_vptp = v(xdut.vptp)
let node_ptat_vbgp = v(xdut.vbgp)
let node_companion_gc = v(xdut.xdiff.gc)
* a chain's servo holds its foot, so its own output is the sink's gate
let node_chain_a = v(xdut.xload.qa)
let node_chain_b = v(xdut.xload.qb)
set worst = 0
set missing = 0
set start = 60
foreach loop ptat_gn ptat_vptp ptat_vbgp companion_gc chain_a chain_b
  let node = node_$loop
  let up = $start*1e-6
  let down = up + 15u
  let stop = up + 30u
  let up_settled = up - 2u
  let down_settled = down - 2u
  let stop_settled = stop - 2u
  meas tran before avg node from=$&up_settled to=$&up
  meas tran high max node from=$&up to=$&down
  meas tran low min node from=$&up to=$&down
  meas tran after avg node from=$&down_settled to=$&down
  meas tran high_back max node from=$&down to=$&stop
  meas tran low_back min node from=$&down to=$&stop
  meas tran back avg node from=$&stop_settled to=$&stop

* excursion beyond the final value in the direction of each edge, up and back
  let step = after - before
  let size = abs(step)
  let step_mv = 1000*size
  echo "step_mv_$loop = $&step_mv"
  if size < 1e-4
    echo "loops: the step into $loop moved its node by less than 0.1 mV, no overshoot measured"
    let count = $missing + 1
    set missing = "$&count"
  else
    let sense = step/size
    let over_up = max((high - after)*sense, (low - after)*sense)
    let over_down = max((back - high_back)*sense, (back - low_back)*sense)
    let overshoot = 100*max(0, max(over_up, over_down))/size
    echo "overshoot_pct_$loop = $&overshoot"
    if overshoot > $worst
      set worst = "$&overshoot"
    end
  end
  let next = $start + 30
  set start = "$&next"
end

if $missing = 0
  echo "overshoot_pct = $worst"
else
  echo "loops: $missing loops gave no response, no figure printed"
end
.endc
.end
