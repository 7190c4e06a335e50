* gibbous_cap settle: integrator output after a 1 us integrate half, and VOUT after a 1 us hold, against 5 us ones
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

* the sequencer holds the clock generator until the CLK rise at 4 us, then code 0 at 500 kHz,
* code 0 with its integrate half and its hold lengthened to 5 us, code 16 the same way, then
* code 0 again at 500 kHz right after code 16, so the hold capacitor starts from the code-16 level
vclk clks 0 pwl(0 0 2n {vdd} 1u {vdd} 1.002u 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0
+ 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0
+ 12u 0 12.002u {vdd} 17u {vdd} 17.002u 0 18u 0 18.002u {vdd} 19u {vdd} 19.002u 0
+ 24u 0 24.002u {vdd} 29u {vdd} 29.002u 0 30u 0 30.002u {vdd})
rclk clks clk 1k
* EN rises 20 ns in, once VDD is up with the sequencer in reset; the CLK fall at 1 us samples it
ven ens 0 pulse(0 {vdd} 20n 2n 2n 1 2)
ren ens en 1k
vcode4 c4s 0 pwl(0 0 12.2u 0 12.202u {vdd} 24.2u {vdd} 24.202u 0)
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

.tran 2n 30.1u
.save v(xdut.vint) v(vout) v(ready) v(vdd)

.control
run
* VINT at the CLK rise that ends each integrate half
meas tran short0 find v(xdut.vint) at=6u
meas tran long0 find v(xdut.vint) at=12u
meas tran short16 find v(xdut.vint) at=18u
meas tran long16 find v(xdut.vint) at=24u
meas tran short0_after16 find v(xdut.vint) at=30u
let error0_uv = abs(short0 - long0) * 1e6
let error16_uv = abs(short16 - long16) * 1e6
let error0_after16_uv = abs(short0_after16 - long0) * 1e6
let three = vector(3)
let three[0] = error0_uv
let three[1] = error16_uv
let three[2] = error0_after16_uv
let error_uv = vecmax(three)
print error0_uv error16_uv error0_after16_uv error_uv

* VOUT into the ADC load, 20 ns before the CLK fall, against the end of a 5 us hold
let both = vector(2)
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
