.subckt twila_diff vdd vss pin ibias out vbpc vptpc vbgp g0 g0b g1 g1b g2 g2b g3 g3b pd pdb ibg

* log diodes, q1 at the centre of the 10 x 10 array
xq1_1 vss vss pin sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_2 vss vss pin sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_3 vss vss pin sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_4 vss vss pin sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_01 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_02 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_03 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_04 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_05 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_06 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_07 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_08 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_09 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_25 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_26 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_27 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_28 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_29 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_30 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_31 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_32 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_33 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_34 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_35 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_36 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_37 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_38 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_39 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_40 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_41 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_42 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_43 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_44 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_45 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_46 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_47 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_48 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_49 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_50 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_51 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_52 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_53 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_54 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_55 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_56 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_57 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_58 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_59 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_60 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_61 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_62 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_63 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_64 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_65 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_66 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_67 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_68 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_69 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_70 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_71 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_72 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_73 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_74 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_75 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_76 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_77 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_78 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_79 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_80 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_81 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_82 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_83 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_84 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_85 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_86 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_87 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_88 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_89 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_90 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_91 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_92 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_93 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_94 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_95 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_96 vss vss dref sky130_fd_pr__pnp_05v5_W3p40L3p40

* bias from ibias
* power-down: the host's pin is cut and the mirror's gate ibg, shared with twila_load, pulled to vdd, so every bias of this block
* and of twila_load stops and a host sink still connected draws nothing
xmbs ibg pd ibias ibg sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=21 ps=21 $ series switch in its own well at ibg, so body effect cannot starve it at ss and -40 c; about 40 mv of drop at 20 ua
xmbu ibg pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ pull-up, only charges the mirror gates
xmps1 s1 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ converter gates to vss, so the companions and mirrors cannot carry a tail from vdd while gc decays
xmps2 s2 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ matches mps1 on the reference side, and holds the companion start-up off
xmb0 ibg ibg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4 ad=20 as=20 pd=41 ps=41 $ four units take the host's 20 uA
xmb1 nbn ibg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=11 ps=11 $ unit, 5 uA
xmb2 nbn nbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=21 ps=21 $ low overdrive nmos bias diode
xmb3 vbpc nbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=21 ps=21 $ 5 ua into the cascode bias diode
xmb4 vbpc vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=3 ps=3 $ a fifth of the unit leaves the unit about 0.4 v of v_sd
xrb5 vdd nsc1 vss sky130_fd_pr__res_high_po w=2 l=118.4 $ 20 kohm, the units' drop at half their current
xmb5 nsc2 nsc2 nsc1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=2 ad=20 as=20 pd=41 ps=41 $ half a subtracting mirror unit
xrb6 nsc2 vsc vss sky130_fd_pr__res_high_po w=1 l=374.4 $ fixed drop, about 0.6 v at 5 ua; balances the units at ss against the pin-side cascodes at ff
xmb6 vsc nbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=21 ps=21 $ 5 ua through the mirror cascode bias stack

* reference current, a quarter of ibias
xmr0 nref ibg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=11 ps=11 $ one bias unit, i_ref = ibias/4
xmr1 dref vbpc nref vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41 $ cascode, q2 sits far below the diode's v_sd

* followers, 10 uA each, bodies at their sources
xmf0 nf1 ibg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=16 nf=4 ad=40 as=40 pd=82 ps=82 $ about 10 ua; long, because only the pair's match matters and the common error cancels
xmf1 s1 vbpc nf1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=2 ad=40 as=40 pd=81 ps=81 $ cascode, l=4 against impact ionisation at ff
xmf2 vss pin s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=8 nf=8 ad=80 as=80 pd=162 ps=162 $ 1280 um2 for 0.34 mv of v_sg mismatch, w/l of 20 keeps v_sg near threshold
xmf3 nf2 ibg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=16 nf=4 ad=40 as=40 pd=82 ps=82
xmf4 s2 vbpc nf2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=2 ad=40 as=40 pd=81 ps=81
xmf5 vss dref s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=8 nf=8 ad=80 as=80 pd=162 ps=162

* triode converters, five load units each
xm1 d1 s1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=16 nf=7 ad=14 as=14 pd=36 ps=36 $ seven load units of 64 um2, 0.36 mv of threshold mismatch; sets the slope with the load halves of four
xm3 d3 s2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=16 nf=7 ad=14 as=14 pd=36 ps=36

* companions hold v_ds at the replica's 0.4 v
xm2 n1 gc d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=304 l=3 nf=8 ad=152 as=152 pd=312 ps=312 $ 912 um2, moderate inversion at 40 uA
xm4 nr gc d3 vss sky130_fd_pr__nfet_g5v0d10v5 w=304 l=3 nf=8 ad=152 as=152 pd=312 ps=312 $ matches xm2

* companion replica
xmc0 gc gc x vss sky130_fd_pr__nfet_g5v0d10v5 w=19 l=3 ad=9.5 as=9.5 pd=20 ps=20 $ a sixteenth of the companion at a sixteenth of i_2
xmc1 nsd nsd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=21 ps=21 $ sink reference, a quarter of the old w/l at a quarter of the current, long for matching
xmc2 x nsd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=21 ps=21 $ takes the replica's current back out of r_d
xmsu vdd s2 gc vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=17 ps=17 $ start-up, charges the companions' 5 pf of gate and is cut off once gc is near its operating level; at a quarter of this width gc set the start-up at 125 c
xrd x vss vss sky130_fd_pr__res_high_po w=1 l=127 $ 41.6 kohm, 0.40 v of v_ds at 27 c; trimmed with r_1 for the temperature null
xmg0 xbg1 vbgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81 $ four i_bg units
xmg1 xbg2 vbgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81 $ the ptat block's unit
xmg2 xbg3 vbgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xmg3 xbg4 vbgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xmg4 x vptpc xbg1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41 $ the ptat block's cascode
xmg5 x vptpc xbg2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41
xmg6 x vptpc xbg3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41
xmg7 x vptpc xbg4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41

* subtracting mirror, degenerated units of 10 uA
xmsr1 nusr1 nr nssr1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 nf=4 ad=40 as=40 pd=82 ps=82 $ reference side diode
xmcsr1 nr vsc nusr1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=4 ad=80 as=80 pd=161 ps=161 $ cascode, every unit sees the same v_sd whatever its drain
xrsr1 vdd nssr1 vss sky130_fd_pr__res_high_po w=4 l=118.4 $ 10 kohm, 0.12 v at 12 ua; 20 kohm left the companion m4 at the edge of triode at ss and 3.0 v
xmsr2 nusr2 nr nssr2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 nf=4 ad=40 as=40 pd=82 ps=82
xmcsr2 nr vsc nusr2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=4 ad=80 as=80 pd=161 ps=161
xrsr2 vdd nssr2 vss sky130_fd_pr__res_high_po w=4 l=118.4
xmsr3 nusr3 nr nssr3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 nf=4 ad=40 as=40 pd=82 ps=82
xmcsr3 nr vsc nusr3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=4 ad=80 as=80 pd=161 ps=161
xrsr3 vdd nssr3 vss sky130_fd_pr__res_high_po w=4 l=118.4
xmsr4 nusr4 nr nssr4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 nf=4 ad=40 as=40 pd=82 ps=82
xmcsr4 nr vsc nusr4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=4 ad=80 as=80 pd=161 ps=161
xrsr4 vdd nssr4 vss sky130_fd_pr__res_high_po w=4 l=118.4
xmsp1 nusp1 nr nssp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 nf=4 ad=40 as=40 pd=82 ps=82 $ pin side
xmcsp1 n1 vsc nusp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=4 ad=80 as=80 pd=161 ps=161
xrsp1 vdd nssp1 vss sky130_fd_pr__res_high_po w=4 l=118.4
xmsp2 nusp2 nr nssp2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 nf=4 ad=40 as=40 pd=82 ps=82
xmcsp2 n1 vsc nusp2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=4 ad=80 as=80 pd=161 ps=161
xrsp2 vdd nssp2 vss sky130_fd_pr__res_high_po w=4 l=118.4
xmsp3 nusp3 nr nssp3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 nf=4 ad=40 as=40 pd=82 ps=82
xmcsp3 n1 vsc nusp3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=4 ad=80 as=80 pd=161 ps=161
xrsp3 vdd nssp3 vss sky130_fd_pr__res_high_po w=4 l=118.4
xmsp4 nusp4 nr nssp4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 nf=4 ad=40 as=40 pd=82 ps=82
xmcsp4 n1 vsc nusp4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=4 ad=80 as=80 pd=161 ps=161
xrsp4 vdd nssp4 vss sky130_fd_pr__res_high_po w=4 l=118.4
xmsa1 nusa1 nr nssa1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=21 ps=21 $ quarter unit, copy into the companion replica
xmcsa1 gc vsc nusa1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41
xrsa1 vdd nssa1 vss sky130_fd_pr__res_high_po w=2 l=236.8 $ 40 kohm, the same drop at a quarter of the current
xmsb1 nusb1 nr nssb1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=21 ps=21 $ copy into the replica's sink
xmcsb1 nsd vsc nusb1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41
xrsb1 vdd nssb1 vss sky130_fd_pr__res_high_po w=2 l=236.8

* output mirror, gain (56 + code)/16
xmo0 n1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 nf=16 ad=16 as=16 pd=48 ps=48 $ 16 units carry i_diff
xmo1 no n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=112 l=8 nf=56 ad=56 as=56 pd=168 ps=168 $ 56 units, 3.5 without trim
xmo2 out vbpc no vdd sky130_fd_pr__pfet_g5v0d10v5 w=224 l=4 nf=4 ad=112 as=112 pd=225 ps=225 $ cascode, keeps v_sd of the units off vdd and out
xmt0 nu0 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=3 ps=3 $ binary trim units, 1/16 of the input each
xmt1 nu1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=2 ad=2 as=2 pd=6 ps=6
xmt2 nu2 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=4 ad=4 as=4 pd=12 ps=12
xmt3 nu3 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=8 ad=8 as=8 pd=24 ps=24
xmc4 nt0 vbpc nu0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=9 ps=9 $ cascodes ahead of the steering, so a unit's v_sd does not change with its code
xmc5 nt1 vbpc nu1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=17 ps=17
xmc6 nt2 vbpc nu2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=16 as=16 pd=33 ps=33
xmc7 nt3 vbpc nu3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 nf=2 ad=32 as=32 pd=65 ps=65

* trim steering, each unit goes to out or to vss
xso0 out g0b nt0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ minimum, in series with a current source
xsd0 vss g0 nt0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
xso1 out g1b nt1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
xsd1 vss g1 nt1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
xso2 out g2b nt2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
xsd2 vss g2 nt2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
xso3 out g3b nt3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
xsd3 vss g3 nt3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
.ends twila_diff
