.subckt twila vdd vss vddl pin ibias out atest gain0 gain1 gain2 gain3 slope0 slope1 slope2 slope3 sel_ptat sel_idiff pd

* pdh, pdhb: power-down at vdd level; ibg: the ibias mirror gate, cut from the pin in power-down
xptat vdd vss vptp vptpc vbgp pdh pdhb twila_ptat
xdiff vdd vss pin ibias out vbpc vptpc vbgp g0 g0b g1 g1b g2 g2b g3 g3b pdh pdhb ibg twila_diff
xload vdd vss out ibg vbpc vptp vptpc vlc s0 s0b s1 s1b s2 s2b s3 s3b pdh pdhb twila_load
xatest vdd vss out atest vptp vlc sp spb si sib s0 s0b s1 s1b s2 s2b s3 s3b pdh pdhb twila_atest

* level shifters and their shared vddl detector
xvddl vdd vss vddl vddl_absent vddl_present twila_vddl
xshg0 vdd vss vddl gain0 g0 g0b vddl_absent vddl_present twila_shift
xshg1 vdd vss vddl gain1 g1 g1b vddl_absent vddl_present twila_shift
xshg2 vdd vss vddl gain2 g2 g2b vddl_absent vddl_present twila_shift
xshg3 vdd vss vddl gain3 g3 g3b vddl_absent vddl_present twila_shift
xshs0 vdd vss vddl slope0 s0 s0b vddl_absent vddl_present twila_shift
xshs1 vdd vss vddl slope1 s1 s1b vddl_absent vddl_present twila_shift
xshs2 vdd vss vddl slope2 s2 s2b vddl_absent vddl_present twila_shift
xshs3 vdd vss vddl slope3 s3 s3b vddl_absent vddl_present twila_shift
xshp vdd vss vddl sel_ptat sp spb vddl_absent vddl_present twila_shift
xshi vdd vss vddl sel_idiff si sib vddl_absent vddl_present twila_shift
xshpd vdd vss vddl pd pdh pdhb vddl_absent vddl_present twila_shift

.ends twila
