.subckt twila_shift vdd vss vddl in out outb absent present

* input inverter on vddl
xmpi inb in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ wide, sees only 1.6 v of drive at ss
xmni inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ min length for speed

* cross-coupled core
xmn1 xb in tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ overpowers xmp1 at 1.6 v drive
xmn1s tail present vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ cuts the set path while vddl is absent
xmn2 x inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ overpowers xmp2 at 1.6 v drive
xmn3 x absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ forces out to 0 while vddl is absent
xmp1 xb x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ weak so the 1.6 v pull-downs win
xmp2 x xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ weak so the 1.6 v pull-downs win

* power-up bias
* xb is tilted towards vdd so the latch wakes with out at 0
xcxb vdd xb sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 ff, outweighs the wiring of x and xb

* output inverters
xmpo out xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ drives switch gates
xmno out xb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ drives switch gates
xmpob outb x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3 $ drives switch gates
xmnob outb x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2 $ drives switch gates

.ends twila_shift
