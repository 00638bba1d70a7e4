TWILA load foot servo, 0.5 uA steps into each chain's foot at both ends of the output
.include ../../circuit/twila.spice
.include ../harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0
rpin rail pin 10meg
vrail rail 0 50

vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
vforce out 0 pwl(0 0.19 90u 0.19 100u 1.19 190u 1.19)
istepa xdut.xload.pa 0 pwl(0 0 50u 0 50.02u 0.5u 60u 0.5u 60.02u 0 150u 0 150.02u 0.5u 160u 0.5u 160.02u 0)
istepb xdut.xload.pb 0 pwl(0 0 70u 0 70.02u 0.5u 80u 0.5u 80.02u 0 170u 0 170.02u 0.5u 180u 0.5u 180.02u 0)

.save v(xdut.xload.qa) v(xdut.xload.qb)

.control
set num_threads=1
tran 5n 190u 0 5n
linearize v(xdut.xload.qa) v(xdut.xload.qb)

* overshoot of the sink's gate on each step, as a share of the gate's own step. the final value is
* taken 2 us after the step, because a slow drift of about a tenth of the step follows over the next 10 us
let worst = 0
foreach start 50 70 150 170
  let t0 = $start * 1e-6
  let before = (time ge t0 - 2u) * (time lt t0)
  let after = (time ge t0 + 1.5u) * (time lt t0 + 2u)
  let during = (time ge t0) * (time lt t0 + 2u)
  if $start = 50 or $start = 150
    let node = v(xdut.xload.qa)
  else
    let node = v(xdut.xload.qb)
  end
  let initial = mean(node * before) / mean(before)
  let final = mean(node * after) / mean(after)
  let step = final - initial
  let low = vecmin(node * during + 10 * (1 - during))
  let high = vecmax(node * during - 10 * (1 - during))
  if step < 0
    let overshoot = (final - low) / abs(step)
  else
    let overshoot = (high - final) / abs(step)
  end
  if abs(step) < 0.5m
    echo "the sink's gate moved $&step V on a step; no figures"
    let worst = 1e3
  end
  if overshoot > worst
    let worst = overshoot
  end
end
if worst < 1e3
  let servo_overshoot_pct = 100 * worst
  echo "servo_overshoot_pct = $&servo_overshoot_pct"
end
.endc
.end
