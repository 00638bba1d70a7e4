.subckt twila_vddl vdd vss vddl absent present

* pull-up against an nmos on vddl
* the stack's gates sit on vddl, so it runs at vdd - vddl - |vt| of drive with vddl up and
* at full drive once vddl has gone; its current is the detector's only standing one
xmpu1 pull1 vddl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ twelve at the 20 um bin limit stay under 0.1 ua at ff, cold, 3.6 v and vddl 1.6 v
xmpu2 pull2 vddl pull1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmpu3 pull3 vddl pull2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmpu4 pull4 vddl pull3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmpu5 pull5 vddl pull4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmpu6 pull6 vddl pull5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmpu7 pull7 vddl pull6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmpu8 pull8 vddl pull7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmpu9 pull9 vddl pull8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmpu10 pull10 vddl pull9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmpu11 pull11 vddl pull10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmpu12 sense vddl pull11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
xmdet sense vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ far stronger than the stack at vddl 1.6 v

* power-up bias
* sense must follow a fast vdd ramp while vddl is absent, which the stack alone is too weak to do
xcsense vdd sense sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 ff, outweighs sense's load to vss

* floating vddl
* the stack's gates couple vddl to vdd, so a floating vddl followed a vdd ramp, turned the stack off
* and latched present; this capacitor holds it near vss until the clamp takes over
xcvddl vddl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=21 $ 0.85 pf over the stack, about five times the gates' coupling to vdd

* buffers to the eleven shifters
xmpp present sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ low threshold, so a ramp reads absent
xmnp present sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ low threshold, so a ramp reads absent
xmpa absent present vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ eleven gates and the clamp
xmna absent present vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ eleven gates and the clamp

* a floating vddl is pulled to vss so that the detector and the input stages see a real 0
xmclamp vddl absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ long, limits vddl current during its ramp

.ends twila_vddl
