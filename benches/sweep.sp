* gibbous_cap sweep: sensor 3.2 pF read against codes 0 to 16 at 500 kS/s
.include ../cells/gibbous_cap.spice

* Supplies and bias. VDD comes up from 0 V in 1 ns, so the operating point is the unpowered
* macro: the power-down operating point, held mostly by off devices, converged or failed on
* small changes to the circuit.
vdd vdd 0 pwl(0 0 1n {vdd})
vbench vbench 0 pwl(0 0 1n {vdd})
biref vbench irefm i=10u*tanh((v(vbench)-v(irefm))/0.05)
viref irefm iref 0
* IREF floats in power-down, because gc_bias opens its entry switch; the 1 Gohm path holds
* it at the source's rail.
rbench vbench irefm 1g

* CLK high is reset and hold, low is integrate; rises every 2 us from 0
vclk clks 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
rclk clks clk 1k
* EN rises 20 ns in, once VDD is up with the sequencer in reset; the CLK fall at 1 us samples it
ven ens 0 pulse(0 {vdd} 20n 2n 2n 1 2)
ren ens en 1k

* code k is set 200 ns into the reset half that starts at 4 us + 2 us * k
vcode0 c0s 0 pulse(0 {vdd} 6.2u 2n 2n {2u-2n} 4u)
vcode1 c1s 0 pulse(0 {vdd} 8.2u 2n 2n {4u-2n} 8u)
vcode2 c2s 0 pulse(0 {vdd} 12.2u 2n 2n {8u-2n} 16u)
vcode3 c3s 0 pulse(0 {vdd} 20.2u 2n 2n {16u-2n} 32u)
vcode4 c4s 0 pulse(0 {vdd} 36.2u 2n 2n {32u-2n} 64u)
rc0 c0s code0 1k
rc1 c1s code1 1k
rc2 c2s code2 1k
rc3 c3s code3 1k
rc4 c4s code4 1k

* sensor, its parasitic and the ADC load
csensor exc sns 3.2p
cpar sns 0 1p
cadc vout 0 2p
cready ready 0 50f

* idle half-bridge on the board, MODE low
rmode mode 0 1k
rbridge_s btop brg 22k
rbridge_r brg 0 22k
cbrg brg 0 5p

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

.tran 2n 39u
.save v(vout) v(ready) v(vdd) v(xdut.xcore.xpath.agndq)

.control
run
* held sample of code k: VOUT 20 ns before the CLK fall that ends its hold
let vheld = vector(17)
let agq_az = vector(2)
let agq_sample = vector(2)
let k = 0
while k < 17
  let t = 6.98e-6 + 2e-6 * k
  meas tran sample find v(vout) at=$&t
  let vheld[k] = sample
  let k = k + 1
end
* AGNDQ at the auto-zero instant (CLK fall) and at sampling (CLK rise), codes 0 and 16
meas tran az0 find v(xdut.xcore.xpath.agndq) at=5.0e-6
meas tran sm0 find v(xdut.xcore.xpath.agndq) at=6.0e-6
meas tran az16 find v(xdut.xcore.xpath.agndq) at=37.0e-6
meas tran sm16 find v(xdut.xcore.xpath.agndq) at=38.0e-6
let agndq_move_code0_uv = abs(sm0 - az0) * 1e6
let agndq_move_code16_uv = abs(sm16 - az16) * 1e6
print agndq_move_code0_uv agndq_move_code16_uv

* READY must rise before the first sample is read
meas tran vdd_ready find v(vdd) at=1u
let half = vdd_ready / 2
meas tran ready_rise when v(ready)=$&half rise=1
let ready_us = ready_rise * 1e6
print ready_us

* a plot of its own, so wrdata writes 17 rows and not the time axis
setplot new
let held = tran1.vheld
wrdata sweep_samples.txt held
.endc
.end
