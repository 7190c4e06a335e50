* gibbous_cap late code change: CODE from 0 to 16 shortly before the CLK fall, against a change 100 ns after the rise
.include ../cells/gibbous_cap.spice
.param code_at=6.1u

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
cbench irefm 0 1p

* a 4 us wake, a code 0 conversion from 4 us held from 6 us, and the conversion from 6 us
vclk clks 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
rclk clks clk 1k
* EN rises 20 ns in, once VDD is up with the sequencer in reset
ven ens 0 pulse(0 {vdd} 20n 2n 2n 1 2)
ren ens en 1k

* CODE goes from 0 to 16 at code_at, in the CLK-high half from 6 us to 7 us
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

.tran 5n 9u
.save v(vout) v(ready)

.control
* Two samples, each read 20 ns before a CLK fall: the code 0 sample held while CODE changes
* (6.98 us) and the code 16 conversion that follows (8.98 us). Each late change is compared
* with the change 100 ns after the rise, which the timing rule allows. READY at 6.98 us is
* printed because both samples must be marked. The reference samples are read back from the
* first run's plot (tran1). Each measure keeps 7 digits, so the figures step by 0.1 uV, and a
* zero means a change below that.

* change 100 ns after the rise
run
meas tran ready_level find v(ready) at=6.98u
meas tran held_early find v(vout) at=6.98u
meas tran next_early find v(vout) at=8.98u

* 100 ns before the fall
alterparam code_at=6.9u
reset
run
meas tran held_late find v(vout) at=6.98u
meas tran next_late find v(vout) at=8.98u
let held_100ns_uv = abs(held_late - tran1.held_early) * 1e6
let next_100ns_uv = abs(next_late - tran1.next_early) * 1e6
print held_100ns_uv next_100ns_uv

* 50 ns before the fall
alterparam code_at=6.95u
reset
run
meas tran held_later find v(vout) at=6.98u
meas tran next_later find v(vout) at=8.98u
let held_50ns_uv = abs(held_later - tran1.held_early) * 1e6
let next_50ns_uv = abs(next_later - tran1.next_early) * 1e6
print held_50ns_uv next_50ns_uv
.endc
.end
