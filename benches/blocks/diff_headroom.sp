TWILA difference block headroom, saturation margin of its current sources and cascodes at 0.5 and 50 uA
.include ../../circuit/twila.spice
.include ../harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pin_current=0.5u

* powered up by a ramp, because a bare operating point can find the second state
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
ipin 0 pin {pin_current}

.control
set num_threads=1
let worst = 10
foreach current 0.5u 50u
  set label = low
  if $current eq 50u
    set label = high
  end
  alterparam pin_current = $current
  reset
  tran 0.5u 60u
  let margin = abs(@m.xdut.xdiff.xmsr1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmsr1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmsr1_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmsp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmsp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmsp1_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmsa1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmsa1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmsa1_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmsb1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmsb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmsb1_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmcsr1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmcsr1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmcsr1_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmcsp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmcsp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmcsp1_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmcsa1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmcsa1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmcsa1_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmcsb1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmcsb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmcsb1_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo "margin_xm2_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xm4.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xm4.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo "margin_xm4_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmc2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmc2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo "margin_xmc2_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmf0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmf0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmf0_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmf1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmf1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmf1_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmg0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmg0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmg0_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmg4.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmg4.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmg4_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmo1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmo1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmo1_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmo2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmo2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmo2_$label = $&margin"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdiff.xmr1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xdiff.xmr1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "margin_xmr1_$label = $&margin"
  let worst = min(worst, margin)
end
echo "headroom_margin_v = $&worst"
.endc
.end
