TWILA test switches as drawn, ATEST open in normal mode under a 10 nA probe

vdd vdd 0 pwl(0 0 2u {vdd})

* one i_ptat unit and the load's cascode diode, each at 2.5 ua
xunit vptp vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
iunit vptp 0 2.5u
xcascode vlc vlc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 ad=2 as=2 pd=5 ps=5
icascode vlc 0 2.5u

* normal mode at code 0: both selects and pd low, their inverses at vdd
vlow low 0 0
vhigh high 0 pwl(0 0 2u {vdd})

* out held mid-range as the core drives it
vhold hold 0 0.7
rhold hold out 40k

xdut vdd 0 out atest vptp vlc low high low high low high low high low high low high low high twila_atest

* the system bench's probe, with the tester's 1 gohm voltmeter
iprobe 0 atest pwl(0 0 10u 0 10.01u 10n 15u 10n 15.01u 0)
rmeter atest 0 1g

.control
set num_threads=1
save v(atest) v(out) v(xdut.vsel)
tran 10n 16u
meas tran atest_start_v find v(atest) at=10u
meas tran atest_after_v find v(atest) at=14.99u
meas tran vsel_v find v(xdut.vsel) at=10u
let atest_open_v = atest_after_v - atest_start_v
echo "vsel_v = $&vsel_v"
echo "atest_start_v = $&atest_start_v"
echo "atest_open_v = $&atest_open_v"
.endc

.end
