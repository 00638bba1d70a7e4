.subckt twila_atest vdd vss out atest vptp vlc sp spb si sib s0 s0b s1 s1b s2 s2b s3 s3b pd pdb
* typed out by circuit/twila_atest.py; edit that script, not this file

* i_ptat unit, as drawn in twila_ptat
.param unit_w=80 unit_l=10

* replica i_ptat, two units
xmptat1 np vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={2*unit_w} l={unit_l} nf=2 ad={unit_w} as={unit_w} pd={2*unit_w+1} ps={2*unit_w+1} $ two i_ptat units, as in the load
xmptatc t15 vlc np vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41 $ the load's cascode and gate, so the units see the same v_sd

* replica r_x string
xrx0 vss t0 vss sky130_fd_pr__res_high_po w=1 l=335 $ 109 kohm, v_ptat at code 0
xrx1 t0 t1 vss sky130_fd_pr__res_high_po w=2 l=5 $ 1 kohm, 1 % of v_ptat a code
xrx2 t1 t2 vss sky130_fd_pr__res_high_po w=2 l=5
xrx3 t2 t3 vss sky130_fd_pr__res_high_po w=2 l=5
xrx4 t3 t4 vss sky130_fd_pr__res_high_po w=2 l=5
xrx5 t4 t5 vss sky130_fd_pr__res_high_po w=2 l=5
xrx6 t5 t6 vss sky130_fd_pr__res_high_po w=2 l=5
xrx7 t6 t7 vss sky130_fd_pr__res_high_po w=2 l=5
xrx8 t7 t8 vss sky130_fd_pr__res_high_po w=2 l=5
xrx9 t8 t9 vss sky130_fd_pr__res_high_po w=2 l=5
xrx10 t9 t10 vss sky130_fd_pr__res_high_po w=2 l=5
xrx11 t10 t11 vss sky130_fd_pr__res_high_po w=2 l=5
xrx12 t11 t12 vss sky130_fd_pr__res_high_po w=2 l=5
xrx13 t12 t13 vss sky130_fd_pr__res_high_po w=2 l=5
xrx14 t13 t14 vss sky130_fd_pr__res_high_po w=2 l=5
xrx15 t14 t15 vss sky130_fd_pr__res_high_po w=2 l=5

* slope code tree
xmsel0_0 mux0_0 s0b t0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_1 mux0_0 s0 t1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_2 mux0_1 s0b t2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_3 mux0_1 s0 t3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_4 mux0_2 s0b t4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_5 mux0_2 s0 t5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_6 mux0_3 s0b t6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_7 mux0_3 s0 t7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_8 mux0_4 s0b t8 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_9 mux0_4 s0 t9 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_10 mux0_5 s0b t10 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_11 mux0_5 s0 t11 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_12 mux0_6 s0b t12 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_13 mux0_6 s0 t13 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_14 mux0_7 s0b t14 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel0_15 mux0_7 s0 t15 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel1_0 mux1_0 s1b mux0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel1_1 mux1_0 s1 mux0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel1_2 mux1_1 s1b mux0_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel1_3 mux1_1 s1 mux0_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel1_4 mux1_2 s1b mux0_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel1_5 mux1_2 s1 mux0_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel1_6 mux1_3 s1b mux0_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel1_7 mux1_3 s1 mux0_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel2_0 mux2_0 s2b mux1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel2_1 mux2_0 s2 mux1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel2_2 mux2_1 s2b mux1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel2_3 mux2_1 s2 mux1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel3_0 vsel s3b mux2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current
xmsel3_1 vsel s3 mux2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ minimum, carries no dc current

* selects gated with pd, so atest opens in power-down whatever the shifters hold
* nor of the inverted select and pd, then an inverter for the pmos gate
xmgpa spn spb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ minimum logic, no static current
xmgpb spg pd spn vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
xmgpc spg spb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xmgpd spg pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xmgpe spgb spg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
xmgpf spgb spg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xmgia sin sib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
xmgib sig pd sin vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
xmgic sig sib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xmgid sig pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xmgie sigb sig vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
xmgif sigb sig vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2

* v_ptat gate
xmptatn atest spg vsel vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ carries only the voltmeter current
xmptatp atest spgb vsel vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ carries only the voltmeter current

* i_diff gate
* drains face out, with fewer strips than the sources, to keep out light
xmdiffn out sig atest vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=10 as=15 pd=22 ps=33 $ ron under 300 ohm at 1.5 v with the pmos
xmdiffp out sigb atest vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=20 as=25 pd=44 ps=55 $ carries the top of the range

.ends twila_atest
