.subckt twila_ptat vdd vss vptp vptpc vbgp pd pdb

* pmos mirror
xmp1 p1 vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=112 l=14 nf=2 ad=56 as=56 pd=113 ps=113 $ a unit's w/l at twice its area, because this pair's offset tilts the slope's temperature null; at four times the area start-up came within 0.3 us of its row
xmp1c vnc vptpc p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41 $ unit cascode, l=4 because shorter pfets show heavy impact ionization at ff
xmp2 p2 vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=112 l=14 nf=2 ad=56 as=56 pd=113 ps=113 $ matches mp1; copies elsewhere stay at the unit of w=80, l=10
xmp2c vptp vptpc p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41 $ unit cascode

* cascode bias drops
xrn vnc gn vss sky130_fd_pr__res_high_po w=0.5 l=214 $ 140 kohm, 0.35 v above gn at 27 c keeps both nmos of each stack saturated
xrp vptp vptpc vss sky130_fd_pr__res_high_po w=0.5 l=268 $ 175 kohm, puts a cascoded unit at 0.3 to 0.5 v of vsd

* nmos pair in place of an op-amp, drains held equal by cascodes
xmn1c gn vnc n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=41 ps=41 $ wide and short for low vgs, leaves 0.18 v or more across mn1
xmn1 n1 gn ea vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81 $ 800 um2, pair offset about 1 % of dvbe; at four times the area its gate slowed start-up past 10 us
xmn2c vptpc vnc n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=41 ps=41 $ matches mn1c
xmn2 n2 gn rb vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81 $ matches mn1

* delta vbe, 1:8
xq1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xrptat rb eb vss sky130_fd_pr__res_high_po w=1 l=67.5 $ 22.2 kohm, 2.5 ua in a bare unit at 1 v of vsd

* vbe/r1 branch
* mn3 runs at mn1's density, so the loop through mpb holds y at ea and q3 carries i_ptat.
* q3 is eight units behind its own copy of r_ptat, a second 1:8 cell, because a bare unit at ea turned each mv of mismatch at y into 3.5 % of i_bg.
xmp3 p3 vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=20 as=20 pd=41 ps=41 $ half unit, sets the ptat share of i_bg to half of i_ptat
xmp3c vbgp vptpc p3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=21 ps=21 $ half cascode
xmn3c vbgp vnc n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=21 ps=21 $ half of mn1c
xmn3 n3 gn y vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=20 as=20 pd=41 ps=41 $ half of mn1
xre3 y e3 vss sky130_fd_pr__res_high_po w=1 l=67.5 $ 22.2 kohm, same as r_ptat
xq3a vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3b vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3c vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3d vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3e vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3f vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3g vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3h vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xmpb pb vbgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=90.4 l=10 ad=45.2 as=45.2 pd=91.4 ps=91.4 $ 1.13 units, so a unit carries 2.5 ua of i_bg
xmpbc y vptpc pb vdd sky130_fd_pr__pfet_g5v0d10v5 w=45.2 l=4 ad=22.6 as=22.6 pd=46.2 ps=46.2 $ same density as the unit cascode
xr1a y r1a vss sky130_fd_pr__res_high_po w=1 l=145 $ 475 kohm in ten segments of the load resistor width, set by the temperature null of the slope
xr1b r1a r1b vss sky130_fd_pr__res_high_po w=1 l=145
xr1c r1b r1c vss sky130_fd_pr__res_high_po w=1 l=145
xr1d r1c r1d vss sky130_fd_pr__res_high_po w=1 l=145
xr1e r1d r1e vss sky130_fd_pr__res_high_po w=1 l=145
xr1f r1e r1f vss sky130_fd_pr__res_high_po w=1 l=145
xr1g r1f r1g vss sky130_fd_pr__res_high_po w=1 l=145
xr1h r1g r1h vss sky130_fd_pr__res_high_po w=1 l=145
xr1i r1h r1i vss sky130_fd_pr__res_high_po w=1 l=145
xr1j r1i vss vss sky130_fd_pr__res_high_po w=1 l=145

* start-up
* su is high until the detector beats both sink stacks, and then drops the second one, so the release has hysteresis.
* every injector must be off once released, because a current still pushed into vnc holds the core above design.
xmsi vnc sg nsi vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=5 ps=5 $ into the cascode bias, wakes the right branch at ss and -40 c
xmsv nsv sg vptp vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=9 ps=9 $ slews the heavy vptp gate load, with the mirror at twice a unit, within about a microsecond
xmsc nsc sg vptpc vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=2 ps=2 $ same for the cascode gates, so rp cannot hold the mirror in triode
xmdet sg vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81 $ two units, so the release level stays below the core current at ff, -40 c and 3.6 v
xmdet2 sg vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xmsk1 sg vdd sk1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ eight in series hold 0.3 to 1.2 ua, 4 to 35 % of the detector current
xmsk2 sk1 vdd sk2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmsk3 sk2 vdd sk3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmsk4 sk3 vdd sk4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmsk5 sk4 vdd sk5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmsk6 sk5 vdd sk6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmsk7 sk6 vdd sk7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmsk8 sk7 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmsh1 sg su sh1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ eight more while su is high
xmsh2 sh1 vdd sh2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmsh3 sh2 vdd sh3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmsh4 sh3 vdd sh4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmsh5 sh4 vdd sh5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmsh6 sh5 vdd sh6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmsh7 sh6 vdd sh7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmsh8 sh7 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xcsg sg vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 $ 1 pf holds sg low through a 1 us supply ramp against the injectors' gate coupling to vdd
xmiu su sg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ minimum inverter, no static current at either rail
xmid su sg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.42 ps=1.42

* power-down
* sg is held at vss to keep the start-up armed, and a release starts as a power-up does.
* each injector is cut at its rail, because it would otherwise pull on a clamped gate.
xmpdu vptp pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ stops every i_ptat copy and the detector
xmpdb vbgp pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ stops the i_bg copies in twila_diff
xmpdg gn pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2 $ core pair and vnc at vss as at power-up, w=1 because w=0.42 left the start-up bench without an operating point at ff, -40 c and 3.6 v
xmpds sg pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2 $ start-up armed
xmcsi nsi pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5 $ injector cuts, wide so that they add no drop
xmcsv nsv pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5
xmcsc nsc pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2

.ends twila_ptat
