* staircase of the transfer bench, on whichever netlist of twila the deck includes
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0
rpin rail pin 10meg

* power up from zero, then a staircase of 5 V times 10^(k/10) with 1 us edges and 30 us a step
* each step is read 0.5 us before the next edge
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
vrail rail 0 pwl(0 5 69u 5 70u 6.295 99u 6.295 100u 7.924 129u 7.924 130u 9.976 159u 9.976 160u 12.56 189u 12.56 190u 15.81 219u 15.81 220u 19.91 249u 19.91 250u 25.06 279u 25.06 280u 31.55 309u 31.55 310u 39.72 339u 39.72 340u 50 369u 50 370u 62.95 399u 62.95 400u 79.24 429u 79.24 430u 99.76 459u 99.76 460u 125.6 489u 125.6 490u 158.1 519u 158.1 520u 199.1 549u 199.1 550u 250.6 579u 250.6 580u 315.5 609u 315.5 610u 397.2 639u 397.2 640u 500)

.control
set num_threads=1
tran 0.5u 670u
linearize v(rail) v(pin) v(out)
let rail = v(rail)
let pin = v(pin)
let out = v(out)
setplot new
let ipin = vector(21)
let vout = vector(21)
let vrail = vector(21)
let k = 0
while k < 21
  let index = 137 + 60*k
  let ipin[k] = (tran2.rail[index] - tran2.pin[index])/10e6
  let vout[k] = tran2.out[index]
  let vrail[k] = tran2.rail[index]
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
wrdata function.txt vout vrail
.endc
.end
