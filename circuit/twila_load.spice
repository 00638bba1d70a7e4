.subckt twila_load vdd vss out ibias vbpc vptp vptpc vlc s0 s0b s1 s1b s2 s2b s3 s3b pd pdb
* typed out by circuit/twila_load.py; edit that script, not this file

* half a, from mid to vss
xm9a mid ga vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=4 ad=4 as=4 pd=9 ps=9 $ four converter units, each half sees half of v_out

* divider across half a, tap at a_b/2
xr3a mid ta mid sky130_fd_pr__res_high_po w=0.35 l=3231 $ 3.00 mohm
xr4a ta vss vss sky130_fd_pr__res_high_po w=0.35 l=7538 $ 7.00 mohm, 0.2 % of the half's conductance
xcpa ta ta mid sky130_fd_pr__res_high_po w=1 l=2342 $ 0.248 pf of poly, no current
xc3a0 ta mid sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9 $ 0.571 pf cell
xc3a1 ta mid sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xc3a2 ta mid sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xc3a3 ta mid sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xc3a4 ta mid sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xc3a5 ta mid sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xc3a6 ta mid sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xc4a0 ta vss sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73 $ 34 ff less, for the drawn tap wiring
xc4a1 ta vss sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc4a2 ta vss sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73

* tap follower and matched drop, half a
xmf0a nfa ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4 ad=20 as=20 pd=41 ps=41 $ four bias units, 20 ua, so the foot follows a step within a few mv
xmf1a fa vbpc nfa vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=2 ad=80 as=80 pd=161 ps=161
xmf2a qa ta fa fa sky130_fd_pr__pfet_g5v0d10v5 w=14 l=1.4 ad=7 as=7 pd=15 ps=15 $ pmos follower, small because its gate charge at power-up sets the tap off for the divider's 12 us
xmf3a pa pa fa fa sky130_fd_pr__pfet_g5v0d10v5 w=14 l=1.4 ad=7 as=7 pd=15 ps=15 $ same device at the same 10 ua, so p sits at the tap

* foot sink, servoed, half a
xmf4a qa nk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 nf=4 ad=20 as=20 pd=41 ps=41 $ 10 ua, half of the follower bias
xmka pa qa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=4 ad=100 as=100 pd=201 ps=201 $ any current at the foot, triode when the foot is low
xcqa qa vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf, dominant pole of the servo, against the drawn replica well's 0.4 pf on p

* replica near threshold in an isolated p-well, half a
xmra ba ba pa pa sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 nf=4 ad=80 as=80 pd=161 ps=161 $ same l as the load, body at source; its overdrive sets the slope's first-order drift

* floating v_ptat, half a
xmp0a npa vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=10 nf=2 ad=80 as=80 pd=161 ps=161 $ two i_ptat units, 5 ua, so the string's strays cost half as much on a step
xmp1a sa15 vlc npa vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41 $ small cascode, so that the string top carries little capacitance
xrxa0 ba sa0 ba sky130_fd_pr__res_high_po w=1 l=335 $ 109 kohm, v_ptat at code 0
xrxa1 sa0 sa1 ba sky130_fd_pr__res_high_po w=2 l=5 $ 1 kohm, 1 % of v_ptat a code
xrxa2 sa1 sa2 ba sky130_fd_pr__res_high_po w=2 l=5
xrxa3 sa2 sa3 ba sky130_fd_pr__res_high_po w=2 l=5
xrxa4 sa3 sa4 ba sky130_fd_pr__res_high_po w=2 l=5
xrxa5 sa4 sa5 ba sky130_fd_pr__res_high_po w=2 l=5
xrxa6 sa5 sa6 ba sky130_fd_pr__res_high_po w=2 l=5
xrxa7 sa6 sa7 ba sky130_fd_pr__res_high_po w=2 l=5
xrxa8 sa7 sa8 ba sky130_fd_pr__res_high_po w=2 l=5
xrxa9 sa8 sa9 ba sky130_fd_pr__res_high_po w=2 l=5
xrxa10 sa9 sa10 ba sky130_fd_pr__res_high_po w=2 l=5
xrxa11 sa10 sa11 ba sky130_fd_pr__res_high_po w=2 l=5
xrxa12 sa11 sa12 ba sky130_fd_pr__res_high_po w=2 l=5
xrxa13 sa12 sa13 ba sky130_fd_pr__res_high_po w=2 l=5
xrxa14 sa13 sa14 ba sky130_fd_pr__res_high_po w=2 l=5
xrxa15 sa14 sa15 ba sky130_fd_pr__res_high_po w=2 l=5

* slope code multiplexer, half a
xsa0_0l ma0_0 s0 sa0 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_0h ma0_0 s0b sa1 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_1l ma0_1 s0 sa2 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_1h ma0_1 s0b sa3 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_2l ma0_2 s0 sa4 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_2h ma0_2 s0b sa5 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_3l ma0_3 s0 sa6 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_3h ma0_3 s0b sa7 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_4l ma0_4 s0 sa8 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_4h ma0_4 s0b sa9 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_5l ma0_5 s0 sa10 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_5h ma0_5 s0b sa11 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_6l ma0_6 s0 sa12 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_6h ma0_6 s0b sa13 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_7l ma0_7 s0 sa14 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa0_7h ma0_7 s0b sa15 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa1_0l ma1_0 s1 ma0_0 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa1_0h ma1_0 s1b ma0_1 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa1_1l ma1_1 s1 ma0_2 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa1_1h ma1_1 s1b ma0_3 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa1_2l ma1_2 s1 ma0_4 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa1_2h ma1_2 s1b ma0_5 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa1_3l ma1_3 s1 ma0_6 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa1_3h ma1_3 s1b ma0_7 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa2_0l ma2_0 s2 ma1_0 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa2_0h ma2_0 s2b ma1_1 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa2_1l ma2_1 s2 ma1_2 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa2_1h ma2_1 s2b ma1_3 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa3_0l ga s3 ma2_0 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsa3_0h ga s3b ma2_1 sa15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2

* half b, from out to mid
xm9b out gb mid mid sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=4 ad=4 as=4 pd=9 ps=9 $ four converter units, each half sees half of v_out

* divider across half b, tap at a_b/2
xr3b out tb out sky130_fd_pr__res_high_po w=0.35 l=3231 $ 3.00 mohm
xr4b tb mid mid sky130_fd_pr__res_high_po w=0.35 l=7538 $ 7.00 mohm, 0.2 % of the half's conductance
xcpb tb tb out sky130_fd_pr__res_high_po w=1 l=2342 $ 0.248 pf of poly, no current
xc3b0 tb out sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9 $ 0.571 pf cell
xc3b1 tb out sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xc3b2 tb out sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xc3b3 tb out sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xc3b4 tb out sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xc3b5 tb out sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xc3b6 tb out sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xc4b0 tb mid sky130_fd_pr__cap_mim_m3_1 w=16.64 l=16.64 $ 52 ff less, for the drawn tap wiring
xc4b1 tb mid sky130_fd_pr__cap_mim_m3_1 w=16.64 l=16.64
xc4b2 tb mid sky130_fd_pr__cap_mim_m3_1 w=16.64 l=16.64

* tap follower and matched drop, half b
xmf0b nfb ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4 ad=20 as=20 pd=41 ps=41 $ four bias units, 20 ua, so the foot follows a step within a few mv
xmf1b fb vbpc nfb vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=2 ad=80 as=80 pd=161 ps=161
xmf2b qb tb fb fb sky130_fd_pr__pfet_g5v0d10v5 w=14 l=1.4 ad=7 as=7 pd=15 ps=15 $ pmos follower, small because its gate charge at power-up sets the tap off for the divider's 12 us
xmf3b pb pb fb fb sky130_fd_pr__pfet_g5v0d10v5 w=14 l=1.4 ad=7 as=7 pd=15 ps=15 $ same device at the same 10 ua, so p sits at the tap

* foot sink, servoed, half b
xmf4b qb nk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 nf=4 ad=20 as=20 pd=41 ps=41 $ 10 ua, half of the follower bias
xmkb pb qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=4 ad=100 as=100 pd=201 ps=201 $ any current at the foot, triode when the foot is low
xcqb qb vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf, dominant pole of the servo, against the drawn replica well's 0.4 pf on p

* replica near threshold in an isolated p-well, half b
xmrb bb bb pb pb sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 nf=4 ad=80 as=80 pd=161 ps=161 $ same l as the load, body at source; its overdrive sets the slope's first-order drift

* floating v_ptat, half b
xmp0b npb vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=10 nf=2 ad=80 as=80 pd=161 ps=161 $ two i_ptat units, 5 ua, so the string's strays cost half as much on a step
xmp1b sb15 vlc npb vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41 $ small cascode, so that the string top carries little capacitance
xrxb0 bb sb0 bb sky130_fd_pr__res_high_po w=1 l=335 $ 109 kohm, v_ptat at code 0
xrxb1 sb0 sb1 bb sky130_fd_pr__res_high_po w=2 l=5 $ 1 kohm, 1 % of v_ptat a code
xrxb2 sb1 sb2 bb sky130_fd_pr__res_high_po w=2 l=5
xrxb3 sb2 sb3 bb sky130_fd_pr__res_high_po w=2 l=5
xrxb4 sb3 sb4 bb sky130_fd_pr__res_high_po w=2 l=5
xrxb5 sb4 sb5 bb sky130_fd_pr__res_high_po w=2 l=5
xrxb6 sb5 sb6 bb sky130_fd_pr__res_high_po w=2 l=5
xrxb7 sb6 sb7 bb sky130_fd_pr__res_high_po w=2 l=5
xrxb8 sb7 sb8 bb sky130_fd_pr__res_high_po w=2 l=5
xrxb9 sb8 sb9 bb sky130_fd_pr__res_high_po w=2 l=5
xrxb10 sb9 sb10 bb sky130_fd_pr__res_high_po w=2 l=5
xrxb11 sb10 sb11 bb sky130_fd_pr__res_high_po w=2 l=5
xrxb12 sb11 sb12 bb sky130_fd_pr__res_high_po w=2 l=5
xrxb13 sb12 sb13 bb sky130_fd_pr__res_high_po w=2 l=5
xrxb14 sb13 sb14 bb sky130_fd_pr__res_high_po w=2 l=5
xrxb15 sb14 sb15 bb sky130_fd_pr__res_high_po w=2 l=5

* slope code multiplexer, half b
xsb0_0l mb0_0 s0 sb0 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_0h mb0_0 s0b sb1 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_1l mb0_1 s0 sb2 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_1h mb0_1 s0b sb3 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_2l mb0_2 s0 sb4 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_2h mb0_2 s0b sb5 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_3l mb0_3 s0 sb6 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_3h mb0_3 s0b sb7 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_4l mb0_4 s0 sb8 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_4h mb0_4 s0b sb9 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_5l mb0_5 s0 sb10 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_5h mb0_5 s0b sb11 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_6l mb0_6 s0 sb12 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_6h mb0_6 s0b sb13 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_7l mb0_7 s0 sb14 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb0_7h mb0_7 s0b sb15 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb1_0l mb1_0 s1 mb0_0 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb1_0h mb1_0 s1b mb0_1 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb1_1l mb1_1 s1 mb0_2 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb1_1h mb1_1 s1b mb0_3 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb1_2l mb1_2 s1 mb0_4 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb1_2h mb1_2 s1b mb0_5 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb1_3l mb1_3 s1 mb0_6 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb1_3h mb1_3 s1b mb0_7 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb2_0l mb2_0 s2 mb1_0 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb2_0h mb2_0 s2b mb1_1 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb2_1l mb2_1 s2 mb1_2 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb2_1h mb2_1 s2b mb1_3 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb3_0l gb s3 mb2_0 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
xsb3_0h gb s3b mb2_1 sb15 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2

* sink reference, 10 ua of ibias
xmk0 nk0 ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=10 as=10 pd=21 ps=21 $ two bias units, 10 ua
xmk1 nk vbpc nk0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=2 ad=40 as=40 pd=81 ps=81
xmk4 nk nk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 nf=4 ad=20 as=20 pd=41 ps=41

* low-voltage cascode bias for the chain sources
xmq0 vlc vlc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 ad=2 as=2 pd=5 ps=5 $ a twentieth of a unit at a unit's current, leaves the units about 0.2 v
xmq1 vlc nk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=5 as=5 pd=11 ps=11 $ a quarter of the reference, 2.5 ua

* power-down
xmpdo out pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ holds out low with 10 pf on it
xmpdk nk pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ foot sinks and cascode bias off at once, not after a slow decay of nk
.ends twila_load
