* gibbous_cap settle: integrator output after a 1 us integrate half, and VOUT after a 1 us hold, against 5 us ones
.include ../cells/gibbous_cap.spice

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
biref vbench irefm i=10u*tanh((v(vbench)-v(irefm))/0.05)
viref irefm iref 0
* IREF floats in power-down, because gc_bias opens its entry switch. The 1 Gohm path holds
* it at the source's rail, without which the operating point can fail to converge.
rbench vbench irefm 1g

* the sequencer holds the clock generator until the CLK rise at 4 us, then code 0 at 500 kHz,
* code 0 with its integrate half and its hold lengthened to 5 us, code 16 the same way
vclk clks 0 pwl(0 0 2n {vdd} 1u {vdd} 1.002u 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0
+ 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0
+ 12u 0 12.002u {vdd} 17u {vdd} 17.002u 0 18u 0 18.002u {vdd} 19u {vdd} 19.002u 0
+ 24u 0 24.002u {vdd} 29u {vdd} 29.002u 0)
rclk clks clk 1k
ven ens 0 pulse(0 {vdd} 0 2n 2n 1 2)
ren ens en 1k
vcode4 c4s 0 pwl(0 0 12.2u 0 12.202u {vdd})
rc4 c4s code4 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k

csensor exc sns 3.2p
cpar sns 0 1p
cadc vout 0 2p
cready ready 0 50f

xdut vdd 0 iref clk en code0 code1 code2 code3 code4 exc sns vout ready gibbous_cap

.tran 2n 29u
.save v(xdut.vint) v(vout) v(ready) v(vdd)

.control
run
* VINT at the CLK rise that ends each integrate half
meas tran short0 find v(xdut.vint) at=6u
meas tran long0 find v(xdut.vint) at=12u
meas tran short16 find v(xdut.vint) at=18u
meas tran long16 find v(xdut.vint) at=24u
let error0_uv = abs(short0 - long0) * 1e6
let error16_uv = abs(short16 - long16) * 1e6
let both = vector(2)
let both[0] = error0_uv
let both[1] = error16_uv
let error_uv = vecmax(both)
print error0_uv error16_uv error_uv

* VOUT into the ADC load, 20 ns before the CLK fall, against the end of a 5 us hold
meas tran hold0 find v(vout) at=12.98u
meas tran hold0_long find v(vout) at=16.98u
meas tran hold16 find v(vout) at=24.98u
meas tran hold16_long find v(vout) at=28.98u
let hold_error0_uv = abs(hold0 - hold0_long) * 1e6
let hold_error16_uv = abs(hold16 - hold16_long) * 1e6
let both[0] = hold_error0_uv
let both[1] = hold_error16_uv
let hold_error_uv = vecmax(both)
print hold_error0_uv hold_error16_uv hold_error_uv

* READY rises with the end of the first integrate half read above, at 6 us
meas tran vdd_ready find v(vdd) at=1u
let half = vdd_ready / 2
meas tran ready_rise when v(ready)=$&half rise=1
let ready_us = ready_rise * 1e6
print ready_us
.endc
.end
