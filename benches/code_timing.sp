* gibbous_cap code timing: a CODE change 100 ns after the CLK rise must leave the held sample alone
.include ../cells/gibbous_cap.spice
.param code_at=1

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

* a 4 us wake, then a code 0 conversion from 4 us whose result is held from 6 us
vclk clks 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
rclk clks clk 1k
* EN rises 20 ns in, once VDD is up with the sequencer in reset; the CLK fall at 1 us samples it
ven ens 0 pulse(0 {vdd} 20n 2n 2n 1 2)
ren ens en 1k

* CODE goes from 0 to 16 at code_at, during the hold
vcode4 c4s 0 pwl(0 0 {code_at} 0 {code_at+2n} {vdd})
rc4 c4s code4 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k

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

.tran 2n 7u
.save v(vout) v(ready) v(vdd)

.control
* held sample 20 ns before the CLK fall, with CODE steady
run
meas tran steady find v(vout) at=6.98u
set steady = "$&steady"

* READY must rise before the first sample is read
meas tran vdd_ready find v(vdd) at=1u
let half = vdd_ready / 2
meas tran ready_rise when v(ready)=$&half rise=1
let ready_us = ready_rise * 1e6
print ready_us

* the earliest change allowed, 100 ns after the CLK rise
alterparam code_at=6.1u
reset
run
meas tran allowed find v(vout) at=6.98u
let change_error_uv = abs(allowed - $steady) * 1e6
print change_error_uv

* a change at the CLK rise itself, which the timing rule forbids, for comparison
alterparam code_at=6.0u
reset
run
meas tran at_rise find v(vout) at=6.98u
let at_rise_error_uv = abs(at_rise - $steady) * 1e6
print at_rise_error_uv
.endc
.end
