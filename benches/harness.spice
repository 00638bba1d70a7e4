* host side of ibias and out; the host's 20 uA sink has its compliance at 0 V, so a cut pin falls
* to vss and draws nothing
bbias ibias 0 i=20u*tanh(v(ibias)/0.05)
rbias ibias 0 20meg
cout out 0 10p
ratest atest 0 1g

* code bits at vddl levels, through sky130hd buffers
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vgain0 lg0 0 {vddl*bit(gain, 0)}
vgain1 lg1 0 {vddl*bit(gain, 1)}
vgain2 lg2 0 {vddl*bit(gain, 2)}
vgain3 lg3 0 {vddl*bit(gain, 3)}
vslope0 ls0 0 {vddl*bit(slope, 0)}
vslope1 ls1 0 {vddl*bit(slope, 1)}
vslope2 ls2 0 {vddl*bit(slope, 2)}
vslope3 ls3 0 {vddl*bit(slope, 3)}
vselp lsp 0 {vddl*sel_ptat}
vseli lsi 0 {vddl*sel_idiff}
vpd lpd 0 {vddl*pdown}
xbg0 lg0 0 0 vddl vddl gain0 sky130_fd_sc_hd__buf_2
xbg1 lg1 0 0 vddl vddl gain1 sky130_fd_sc_hd__buf_2
xbg2 lg2 0 0 vddl vddl gain2 sky130_fd_sc_hd__buf_2
xbg3 lg3 0 0 vddl vddl gain3 sky130_fd_sc_hd__buf_2
xbs0 ls0 0 0 vddl vddl slope0 sky130_fd_sc_hd__buf_2
xbs1 ls1 0 0 vddl vddl slope1 sky130_fd_sc_hd__buf_2
xbs2 ls2 0 0 vddl vddl slope2 sky130_fd_sc_hd__buf_2
xbs3 ls3 0 0 vddl vddl slope3 sky130_fd_sc_hd__buf_2
xbsp lsp 0 0 vddl vddl sel_ptat sky130_fd_sc_hd__buf_2
xbsi lsi 0 0 vddl vddl sel_idiff sky130_fd_sc_hd__buf_2
xbpd lpd 0 0 vddl vddl pd sky130_fd_sc_hd__buf_2

* the IP's own vddl current, apart from the host's buffers
vddlip vddl vddl_ip 0
xdut vdd 0 vddl_ip pin ibias out atest gain0 gain1 gain2 gain3 slope0 slope1 slope2 slope3 sel_ptat sel_idiff pd twila
