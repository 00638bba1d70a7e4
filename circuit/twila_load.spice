.subckt twila_load vdd vss out ibias vbpc vptp vptpc vlc s0 s0b s1 s1b s2 s2b s3 s3b

* triode load, one converter unit
xm9 out g9 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=3 ps=3 $ k9 of 26 ua/v2, 40 kohm at 1 v of overdrive

* divider, tap at a_b/2 of m9
xr3 out t vss sky130_fd_pr__res_high_po w=0.35 l=2800 $ 2.6 mohm
xr4 t vss vss sky130_fd_pr__res_high_po w=0.35 l=7970 $ 7.4 mohm, the pair loads out with under 1 % of m9's conductance
xc3 out t sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, divider flat well past the output pole
xc4 t vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 $ 0.52 pf, with the resistors' own capacitance the ratio matches the tap

* tap follower and its matched level drop
xmf0 nf0 ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=10 as=10 pd=21 ps=21 $ 10 uA, two bias units
xmf1 f vbpc nf0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=2 ad=40 as=40 pd=81 ps=81
xmf2 vss t f f sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=20 as=20 pd=41 ps=41 $ pmos follower, an nmos one would need its source below vss
xmf3 fp fp f f sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=20 as=20 pd=41 ps=41 $ matched to the follower at the same 5 uA, so fp sits at the tap

* sink under the chain, i_f plus i_ptat
xmk0 nk0 ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=11 ps=11
xmk1 nk nk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=4 ad=100 as=100 pd=204 ps=204
xmk2 fp nk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=4 ad=100 as=100 pd=204 ps=204 $ weak inversion, saturated down to 0.1 v
xmk3 nk0 vbpc nk vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41
xmk4 nk1 vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81 $ i_ptat units
xmk5 nk2 vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xmk6 nk vptpc nk1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41 $ the ptat block's cascode
xmk7 nk vptpc nk2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41

* replica of m9 near threshold, isolated p-well with body at source
xmr rb rb fp fp sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 nf=4 ad=40 as=40 pd=84 ps=84

* floating v_ptat, 5 uA of i_ptat through the r_x string
xmp0 np vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81 $ two i_ptat units
xmp1 np vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xmp2 t15 vlc np vdd sky130_fd_pr__pfet_g5v0d10v5 w=320 l=4 nf=4 ad=160 as=160 pd=324 ps=324 $ weak inversion cascode, the string top comes within 0.4 v of vdd at ss
xmq0 vlc vlc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 ad=2 as=2 pd=5 ps=5 $ a twentieth of a unit at the unit's current, leaves the units about 0.2 v
xmq1 vlc nk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=2 ad=25 as=25 pd=51 ps=51 $ 2.5 uA
xrx0 rb t0 vss sky130_fd_pr__res_high_po w=1 l=510 $ 166 kohm, v_ptat at code 0
xrx1 t0 t1 vss sky130_fd_pr__res_high_po w=1 l=5 $ 2.004 kohm, 1 % of v_ptat a code
xrx2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=5
xrx3 t2 t3 vss sky130_fd_pr__res_high_po w=1 l=5
xrx4 t3 t4 vss sky130_fd_pr__res_high_po w=1 l=5
xrx5 t4 t5 vss sky130_fd_pr__res_high_po w=1 l=5
xrx6 t5 t6 vss sky130_fd_pr__res_high_po w=1 l=5
xrx7 t6 t7 vss sky130_fd_pr__res_high_po w=1 l=5
xrx8 t7 t8 vss sky130_fd_pr__res_high_po w=1 l=5
xrx9 t8 t9 vss sky130_fd_pr__res_high_po w=1 l=5
xrx10 t9 t10 vss sky130_fd_pr__res_high_po w=1 l=5
xrx11 t10 t11 vss sky130_fd_pr__res_high_po w=1 l=5
xrx12 t11 t12 vss sky130_fd_pr__res_high_po w=1 l=5
xrx13 t12 t13 vss sky130_fd_pr__res_high_po w=1 l=5
xrx14 t13 t14 vss sky130_fd_pr__res_high_po w=1 l=5
xrx15 t14 t15 vss sky130_fd_pr__res_high_po w=1 l=5
xcx t15 rb sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, keeps the gate's lag short

* slope code, tap multiplexer
xs0_0l m0_0 s0 t0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_0h m0_0 s0b t1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_1l m0_1 s0 t2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_1h m0_1 s0b t3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_2l m0_2 s0 t4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_2h m0_2 s0b t5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_3l m0_3 s0 t6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_3h m0_3 s0b t7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_4l m0_4 s0 t8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_4h m0_4 s0b t9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_5l m0_5 s0 t10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_5h m0_5 s0b t11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_6l m0_6 s0 t12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_6h m0_6 s0b t13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_7l m0_7 s0 t14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs0_7h m0_7 s0b t15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs1_0l m1_0 s1 m0_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs1_0h m1_0 s1b m0_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs1_1l m1_1 s1 m0_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs1_1h m1_1 s1b m0_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs1_2l m1_2 s1 m0_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs1_2h m1_2 s1b m0_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs1_3l m1_3 s1 m0_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs1_3h m1_3 s1b m0_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs2_0l m2_0 s2 m1_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs2_0h m2_0 s2b m1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs2_1l m2_1 s2 m1_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs2_1h m2_1 s2b m1_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs3_0l g9 s3 m2_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xs3_0h g9 s3b m2_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2

* estimated wire capacitance
cw_out out vss 10f
cw_g9 g9 vss 6f
cw_t t vss 8f
cw_f f vss 6f
cw_fp fp vss 8f
cw_nf0 nf0 vss 4f
cw_nk0 nk0 vss 4f
cw_nk nk vss 8f
cw_rb rb vss 6f
cw_np np vss 5f
cw_vlc vlc vss 5f
cw_nk1 nk1 vss 5f
cw_nk2 nk2 vss 5f
cw_t0 t0 vss 4f
cw_t1 t1 vss 4f
cw_t2 t2 vss 4f
cw_t3 t3 vss 4f
cw_t4 t4 vss 4f
cw_t5 t5 vss 4f
cw_t6 t6 vss 4f
cw_t7 t7 vss 4f
cw_t8 t8 vss 4f
cw_t9 t9 vss 4f
cw_t10 t10 vss 4f
cw_t11 t11 vss 4f
cw_t12 t12 vss 4f
cw_t13 t13 vss 4f
cw_t14 t14 vss 4f
cw_t15 t15 vss 4f
cw_m0_0 m0_0 vss 5f
cw_m0_1 m0_1 vss 5f
cw_m0_2 m0_2 vss 5f
cw_m0_3 m0_3 vss 5f
cw_m0_4 m0_4 vss 5f
cw_m0_5 m0_5 vss 5f
cw_m0_6 m0_6 vss 5f
cw_m0_7 m0_7 vss 5f
cw_m1_0 m1_0 vss 5f
cw_m1_1 m1_1 vss 5f
cw_m1_2 m1_2 vss 5f
cw_m1_3 m1_3 vss 5f
cw_m2_0 m2_0 vss 5f
cw_m2_1 m2_1 vss 5f
.ends twila_load
