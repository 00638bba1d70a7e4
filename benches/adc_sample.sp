TWILA output sampled by a SAR ADC, 5 pF reset to 0 V before each sample at 100 kS/s
.include ../circuit/twila.spice
.include harness.spice
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0 rail=5
rpin rail pin 10meg

vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
vrail rail 0 {rail}

* adc input on top of the harness's 10 pF, switches of 100 ohm as conductances on a control of 0 to 1
* windows of 1, 1, 1, 0.5, 2 and 9 us every 10 us; the 9 us record gives the error for any shorter window
csample sample 0 5p
bsample out sample i=10m*v(track)*v(out, sample)
breset sample 0 i=10m*v(reset)*v(sample)
vtrack track 0 pwl(0 0 100u 0 100.01u 1 101u 1 101.01u 0 110u 0 110.01u 1 111u 1 111.01u 0 120u 0 120.01u 1 121u 1 121.01u 0 130u 0 130.01u 1 130.5u 1 130.51u 0 140u 0 140.01u 1 142u 1 142.01u 0 150u 0 150.01u 1 159u 1 159.01u 0)
vreset reset 0 pwl(0 1 99.89u 1 99.9u 0 101.1u 0 101.11u 1 109.89u 1 109.9u 0 111.1u 0 111.11u 1 119.89u 1 119.9u 0 121.1u 0 121.11u 1 129.89u 1 129.9u 0 130.6u 0 130.61u 1 139.89u 1 139.9u 0 142.1u 0 142.11u 1 149.89u 1 149.9u 0 159.1u 0 159.11u 1)

* output resistance: 0.2 uA drawn from out after the last sample; v(probe) is that current in amperes
vprobe probe 0 pwl(0 0 170u 0 170.01u 0.2u)
bprobe out 0 i=v(probe)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach rail 5 500
  alterparam rail = $rail
  reset
  tran 20n 200u
  let vout = v(out)
  let vsample = v(sample)
  let track = v(track)
  let iprobe = v(probe)
  wrdata adc_sample_{$rail}.txt vout vsample track iprobe
end
.endc
.end
