* gibbous_cap sweep: sensor 3.2 pF read against codes 0 to 16 at 500 kS/s
.include ../cells/gibbous_cap.spice
.include common/supplies.inc

.include common/clock.inc
.include common/enable.inc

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

.include common/sensor.inc
.include common/idle_bridge.inc

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

.tran 2n 39u
.save v(vout) v(ready) v(vdd) v(xdut.xcore.xpath.agndq)

.control
run
* held sample of code k: VOUT 20 ns before the CLK fall that ends its hold
let vheld = vector(17)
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
.include common/ready.inc

* a plot of its own, so wrdata writes 17 rows and not the time axis
setplot new
let held = tran1.vheld
wrdata sweep_samples.txt held
.endc
.end
