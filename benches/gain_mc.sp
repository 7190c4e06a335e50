* gibbous_cap gain under mismatch: codes 0, 8 and 16 after a wake, for the code step of one sample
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

* a 4 us wake, then conversions at code 0 (from 4 us), 8 (from 6 us) and 16 (from 8 us)
vclk clks 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
rclk clks clk 1k
* EN rises 20 ns in, once VDD is up with the sequencer in reset; the CLK fall at 1 us samples it
ven ens 0 pulse(0 {vdd} 20n 2n 2n 1 2)
ren ens en 1k

* CODE moves 200 ns into the reset halves that start at 6 and 8 us
vcode3 c3s 0 pwl(0 0 6.2u 0 6.202u {vdd} 8.2u {vdd} 8.202u 0)
vcode4 c4s 0 pwl(0 0 8.2u 0 8.202u {vdd})
rc3 c3s code3 1k
rc4 c4s code4 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k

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

.tran 2n 11u
.save v(vout) v(vdd) v(ready) v(xdut.agnd) v(xdut.xcore.xpath.agndq)

.control
run
* held samples 20 ns before the CLK fall that ends each hold
meas tran held0 find v(vout) at=6.98u
meas tran held8 find v(vout) at=8.98u
meas tran held16 find v(vout) at=10.98u
meas tran supply find v(vdd) at=10.98u
let lsb = 0.025 * supply / 1.2
let step_error_pct = ((held16 - held0) / 16 / lsb - 1) * 100
let balance_mv = (held8 - supply / 2) * 1e3

* follower offset, AGND against AGNDQ, and its share at VOUT at balance, (Cs + Cref)/Cf = 16/3
meas tran agnd_hold avg v(xdut.agnd) from=6u to=7u
meas tran agndq_hold avg v(xdut.xcore.xpath.agndq) from=6u to=7u
let follower_offset_mv = (agnd_hold - agndq_hold) * 1e3
let follower_vout_mv = follower_offset_mv * 16 / 3
print step_error_pct balance_mv follower_offset_mv follower_vout_mv

* READY must rise before the first sample is read
meas tran vdd_ready find v(vdd) at=1u
let half = vdd_ready / 2
meas tran ready_rise when v(ready)=$&half rise=1
let ready_us = ready_rise * 1e6
print ready_us
.endc
.end
