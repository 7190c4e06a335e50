* gibbous_cap offset and code step under mismatch: code 8, then codes 0 and 16, after a wake
.include ../cells/gibbous_cap.spice
.include common/supplies.inc

* a 4 us wake, then conversions at code 8 (from 4 us), 0 (from 6 us) and 16 (from 8 us)
.include common/clock.inc
.include common/enable.inc

* CODE moves 200 ns into the reset halves that start at 6 and 8 us
vcode3 c3s 0 pwl(0 {vdd} 6.2u {vdd} 6.202u 0)
vcode4 c4s 0 pwl(0 0 8.2u 0 8.202u {vdd})
rc3 c3s code3 1k
rc4 c4s code4 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k

.include common/sensor.inc
.include common/idle_bridge.inc

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

.tran 2n 11u
.save v(vout) v(vdd) v(ready) v(xdut.agnd) v(xdut.xcore.xpath.agndq)

.control
run
* held samples 20 ns before the CLK fall that ends each hold
meas tran held8 find v(vout) at=6.98u
meas tran held0 find v(vout) at=8.98u
meas tran held16 find v(vout) at=10.98u
meas tran supply find v(vdd) at=10.98u

* offset: the first conversion after the wake, at balance (3.2 pF sensor against the 3.2 pF reference)
let offset_mv = (held8 - supply / 2) * 1e3
let lsb = 0.025 * supply / 1.2
let step_error_pct = ((held16 - held0) / 16 / lsb - 1) * 100

* follower offset, AGND against AGNDQ, and its share at VOUT at balance, (Cs + Cref)/Cf = 16/3
meas tran agnd_hold avg v(xdut.agnd) from=6u to=7u
meas tran agndq_hold avg v(xdut.xcore.xpath.agndq) from=6u to=7u
let follower_offset_mv = (agnd_hold - agndq_hold) * 1e3
let follower_vout_mv = follower_offset_mv * 16 / 3
print offset_mv step_error_pct follower_offset_mv follower_vout_mv

* READY must rise before the first sample is read
.include common/ready.inc
.endc
.end
