TWILA difference block as drawn, output current against pin current at the default gain code
.param gain=8
rpin rail pin 10meg

* host bias and the output held at mid-range, so the source's current is the block's output
ibias ibias 0 20u
rbias ibias 0 20meg
vout out 0 0.69

* gain bits at the level shifters' output levels, so the bench holds no other block than the bias
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
bg0 g0 0 v = {bit(gain, 0)}*v(vdd)
bg0b g0b 0 v = {(1 - bit(gain, 0))}*v(vdd)
bg1 g1 0 v = {bit(gain, 1)}*v(vdd)
bg1b g1b 0 v = {(1 - bit(gain, 1))}*v(vdd)
bg2 g2 0 v = {bit(gain, 2)}*v(vdd)
bg2b g2b 0 v = {(1 - bit(gain, 2))}*v(vdd)
bg3 g3 0 v = {bit(gain, 3)}*v(vdd)
bg3b g3b 0 v = {(1 - bit(gain, 3))}*v(vdd)

* powered up, both power-down levels driven
vpd pd 0 0
bpdb pdb 0 v = v(vdd)

xptat vdd 0 vptp vptpc vbgp pd pdb twila_ptat
xdiff vdd 0 pin ibias out vbpc vptpc vbgp g0 g0b g1 g1b g2 g2b g3 g3b pd pdb ibg twila_diff

* power up from zero, then a staircase of 5 V times 10^(k/10) with 1 us edges and 30 us a step
vdd vdd 0 pwl(0 0 20u {vdd})
vrail rail 0 pwl(0 5 69u 5 70u 6.295 99u 6.295 100u 7.924 129u 7.924 130u 9.976 159u 9.976 160u 12.56 189u 12.56 190u 15.81 219u 15.81 220u 19.91 249u 19.91 250u 25.06 279u 25.06 280u 31.55 309u 31.55 310u 39.72 339u 39.72 340u 50 369u 50 370u 62.95 399u 62.95 400u 79.24 429u 79.24 430u 99.76 459u 99.76 460u 125.6 489u 125.6 490u 158.1 519u 158.1 520u 199.1 549u 199.1 550u 250.6 579u 250.6 580u 315.5 609u 315.5 610u 397.2 639u 397.2 640u 500)

.control
set num_threads=1
save rail pin vout#branch
tran 0.5u 670u
linearize rail pin vout#branch
let rail = v(rail)
let pin = v(pin)
let out = i(vout)
setplot new
let ipin = vector(21)
let iout_ua = vector(21)
let vrail = vector(21)
let k = 0
while k < 21
  let index = 137 + 60*k
  let ipin[k] = (tran2.rail[index] - tran2.pin[index])/10e6
  let iout_ua[k] = tran2.out[index]*1e6
  let vrail[k] = tran2.rail[index]
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
wrdata core.txt iout_ua vrail
.endc
.end
