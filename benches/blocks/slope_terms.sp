TWILA slope terms against temperature, default codes, pin forced at 0.5 and 50 uA
.include ../../circuit/twila.spice
.include ../harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0

* powered up by a ramp at each temperature, because a bare operating point can find the second state
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
ipin 0 pin pwl(0 0.5u 60u 0.5u 61u 50u)

.control
set num_threads=1
foreach t -40 0 27 85 125
  set label = $t
  if $t < 0
    set label = m40
  end
  option temp=$t
  tran 0.5u 100u
  meas tran low avg v(out) from=55u to=60u
  meas tran high avg v(out) from=95u to=100u
  meas tran vds avg v(xdut.xdiff.d3) from=95u to=100u
  let string = v(xdut.xload.ga) - v(xdut.xload.ba)
  let overdrive = v(xdut.xload.ba) - v(xdut.xload.pa) - @m.xdut.xload.xmra.msky130_fd_pr__nfet_g5v0d10v5[vth]
  meas tran vptat avg string from=95u to=100u
  meas tran vovr avg overdrive from=95u to=100u
  let slope = (high - low)/2
  let vt = 8.617e-5*($t + 273.15)
  let normalised = vptat/vt
  let mobility = slope/(vt*vds/(vptat + vovr))
  echo "slope_v_per_dec_t$label = $&slope"
  echo "vds_v_t$label = $&vds"
  echo "vptat_v_t$label = $&vptat"
  echo "vptat_over_vt_t$label = $&normalised"
  echo "vovr_v_t$label = $&vovr"
  echo "mobility_term_t$label = $&mobility"
end
.endc
.end
