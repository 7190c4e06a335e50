* gibbous_cap bridge: resistive half-bridge read over the windows of codes 0 and 16 at 500 kS/s
.include ../cells/gibbous_cap.spice
.include common/supplies.inc

.include common/clock.inc
* EN rises 20 ns in with MODE high, and HOLD is released at the CLK rise at 4 us
.include common/enable.inc
.include common/bridge_mode.inc

* Conversion n starts at 4 us + 2 us * n. Conversion 0 follows the wake and is not read,
* 1 to 5 read code 0 and 6 to 10 read code 16. Rs moves 200 ns into the integrate half
* before its conversion, while the plates are off BRG, and CODE 200 ns into the reset half.
vcode4 c4s 0 pwl(0 0 16.2u 0 16.202u {vdd})
.include common/code4_driven.inc

* Bridge: Rs from BTOP to BRG in kohm as a node voltage, Rr = 22 kohm, 5 pF on BRG
vrs rs 0 pwl(0 15 7.2u 15 7.202u 18 9.2u 18 9.202u 22 11.2u 22 11.202u 27 13.2u 27 13.202u 34
+ 15.2u 34 15.202u 27 17.2u 27 17.202u 33 19.2u 33 19.202u 40 21.2u 40 21.202u 50
+ 23.2u 50 23.202u 60)
bsensor btop brg i=(v(btop)-v(brg))/(v(rs)*1k)
rbridge_r brg 0 22k
cbrg brg 0 5p

* a capacitive sensor left on EXC and SNS, and the ADC load
.include common/sensor.inc

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

.tran 2n 27u
.save v(vout) v(ready) v(vdd) v(rs) v(brg) v(btop) i(vdd) v(xdut.xcore.xpath.agndq)

.control
run
* held sample of conversion n, 20 ns before the CLK fall that ends its hold, with its code
* and the Rs that it sampled, read at its integrate start
let held = vector(10)
let rs_kohm = vector(10)
let code = vector(10)
let k = 0
while k < 10
  let t = 6.98e-6 + 2e-6 * (k + 1)
  let start = t - 1.98e-6
  meas tran sample find v(vout) at=$&t
  meas tran resistor find v(rs) at=$&start
  let held[k] = sample
  let rs_kohm[k] = resistor
  let code[k] = 16 * floor((k + 1) / 6)
  let k = k + 1
end

* AGNDQ at the auto-zero instant (CLK fall) and at sampling (CLK rise), at each window's first read
meas tran az0 find v(xdut.xcore.xpath.agndq) at=7.0e-6
meas tran sm0 find v(xdut.xcore.xpath.agndq) at=8.0e-6
meas tran az16 find v(xdut.xcore.xpath.agndq) at=17.0e-6
meas tran sm16 find v(xdut.xcore.xpath.agndq) at=18.0e-6
let agndq_move_code0_uv = abs(sm0 - az0) * 1e6
let agndq_move_code16_uv = abs(sm16 - az16) * 1e6
print agndq_move_code0_uv agndq_move_code16_uv

* BTOP against VDD with the bridge's current through the top switch, at Rs = 15 kohm
meas tran vdd_top find v(vdd) at=7.5u
meas tran btop_top find v(btop) at=7.5u
let btop_drop_mv = (vdd_top - btop_top) * 1e3
print btop_drop_mv

* supply current while converting in bridge mode, the bridge's included
meas tran active_avg avg i(vdd) from=8u to=16u
let active_ua = abs(active_avg) * 1e6
print active_ua

* READY must rise before the first read
.include common/ready.inc

* one row for each read: code, Rs in kohm, held sample
setplot new
let code = tran1.code
let rs_kohm = tran1.rs_kohm
let held = tran1.held
wrdata bridge_samples.txt code rs_kohm held
.endc
.end
