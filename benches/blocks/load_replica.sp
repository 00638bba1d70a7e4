TWILA load replica overdrive against temperature with the output forced
.include ../../circuit/twila.spice
.include ../harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0
rpin rail pin 10meg
vrail rail 0 50

vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
vforce out 0 0.69

.save v(xdut.xload.pa) v(xdut.xload.ba) v(xdut.xload.ga) v(xdut.xload.ta) v(xdut.xload.sa8)
.save @m.xdut.xload.xm9a.msky130_fd_pr__nfet_g5v0d10v5[vth]

.control
set num_threads=1
let kelvin = vector(3)
let overdrive = vector(3)
let drive = vector(3)
let state = vector(3)
let index = 0
foreach celsius -40 27 125
  option temp=$celsius
  tran 0.5u 60u
  let last = length(time) - 1
  let threshold = @m.xdut.xload.xm9a.msky130_fd_pr__nfet_g5v0d10v5[vth][last]
  let kelvin[index] = $celsius + 273.15
  let overdrive[index] = v(xdut.xload.ba)[last] - v(xdut.xload.pa)[last] - threshold
  let drive[index] = v(xdut.xload.ga)[last] - v(xdut.xload.ta)[last] - threshold
  let state[index] = (v(xdut.xload.sa8)[last] - v(xdut.xload.ba)[last]) / (0.5727 * kelvin[index] / 300.15)
  let index = index + 1
end

* the part of the overdrive that is not proportional to absolute temperature, as a share of the gate drive
let proportional = overdrive[1] * kelvin / kelvin[1]
let term_pct = 100 * (overdrive - proportional) / drive

* the whole gate drive against a drive proportional to absolute temperature
let drive_pct = 100 * (drive * kelvin[1] / (drive[1] * kelvin) - 1)

if vecmin(state) < 0.75 or vecmax(state) > 1.25
  echo "the string is off its design v_ptat by more than 25 % at one temperature; no figures"
else
  let replica_vov_cold_mv = 1000 * overdrive[0]
  let replica_vov_room_mv = 1000 * overdrive[1]
  let replica_vov_hot_mv = 1000 * overdrive[2]
  let drive_room_mv = 1000 * drive[1]
  let replica_term_cold_pct = term_pct[0]
  let replica_term_hot_pct = term_pct[2]
  echo "replica_vov_cold_mv = $&replica_vov_cold_mv"
  echo "replica_vov_room_mv = $&replica_vov_room_mv"
  echo "replica_vov_hot_mv = $&replica_vov_hot_mv"
  echo "drive_room_mv = $&drive_room_mv"
  echo "replica_term_cold_pct = $&replica_term_cold_pct"
  echo "replica_term_hot_pct = $&replica_term_hot_pct"
  let drive_term_cold_pct = drive_pct[0]
  let drive_term_hot_pct = drive_pct[2]
  echo "drive_term_cold_pct = $&drive_term_cold_pct"
  echo "drive_term_hot_pct = $&drive_term_hot_pct"
end
.endc
.end
