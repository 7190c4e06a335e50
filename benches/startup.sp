* gibbous_cap startup: EN rises from power-down with analog ground discharged, at two phases against CLK
.include ../cells/gibbous_cap.spice
.param en_rise=1.01u

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
biref vbench irefm i=10u*tanh((v(vbench)-v(irefm))/0.05)
viref irefm iref 0

* CLK rises every 2 us from 0; EN rises 10 ns after a CLK fall (early) or a CLK rise (late)
vclk clks 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
rclk clks clk 1k
ven ens 0 pwl(0 0 {en_rise} 0 {en_rise+2n} {vdd})
ren ens en 1k

* code 0, the largest output swing
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k
rc4 code4 0 1k

csensor exc sns 3.2p
cpar sns 0 1p
cadc vout 0 2p

xdut vdd 0 iref clk en code0 code1 code2 code3 code4 exc sns vout gibbous_cap

.tran 5n 19u
.save v(vout)

.control
* Each held sample is read 20 ns before the CLK fall that ends its hold.
* A file holds EN's time, then the time and value of each sample.

* EN 10 ns after a CLK fall
run
let record = vector(17)
let record[0] = 1.01e-6
let k = 0
while k < 8
  let t = 4.98e-6 + 2e-6 * k
  meas tran sample find v(vout) at=$&t
  let record[1 + 2 * k] = t
  let record[2 + 2 * k] = sample
  let k = k + 1
end
setplot new
let data = tran1.record
wrdata startup_early.txt data

* EN 10 ns after a CLK rise
alterparam en_rise=2.01u
reset
run
let record = vector(17)
let record[0] = 2.01e-6
let k = 0
while k < 8
  let t = 4.98e-6 + 2e-6 * k
  meas tran sample find v(vout) at=$&t
  let record[1 + 2 * k] = t
  let record[2 + 2 * k] = sample
  let k = k + 1
end
setplot new
let data = tran2.record
wrdata startup_late.txt data
.endc
.end
