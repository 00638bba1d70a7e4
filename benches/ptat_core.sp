TWILA PTAT generator alone, I_PTAT against dV_BE over R_PTAT after a supply ramp

vdd vdd 0 pwl(0 0 10u {vdd})
vpd pd 0 0
bpdb pdb 0 v = v(vdd)
xptat vdd 0 vptp vptpc vbgp pd pdb twila_ptat

* a cascoded unit copies I_PTAT into 1 V
xunit unit vptp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 ad=40 as=40 pd=81 ps=81
xunitc drain vptpc unit vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=41 ps=41
vdrain drain 0 1

* the design law's resistor: a kit copy of R_PTAT with 0.1 V across it
vres rtop 0 0.1
xrcopy rtop 0 0 sky130_fd_pr__res_high_po w=1 l=67.5
btemp celsius 0 v = temper

.control
set num_threads=1
save vdrain#branch vres#branch celsius
tran 0.1u 40u
meas tran i_unit avg vdrain#branch from=35u to=40u
meas tran i_res avg vres#branch from=35u to=40u
meas tran celsius avg v(celsius) from=35u to=40u
let r_ptat = -0.1/i_res
let law = 8.617333e-5*(celsius + 273.15)*ln(8)/r_ptat
let i_ptat_ua = 1e6*i_unit
let ratio = i_unit/law
let r_kohm = r_ptat/1e3
echo "i_ptat_ua = $&i_ptat_ua"
echo "r_ptat_kohm = $&r_kohm"
echo "i_ptat_law = $&ratio"
* a core that never started prints its ratio near 0, so the row fails with a figure
if i_unit < 0.5e-6
  echo "i_ptat: core not running"
end
.endc
.end
