* gibbous_cap bridge_offset: bridge mode, held output against VDD/2 with a balanced bridge at code 0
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
* A pin's 1 pF on the bench node and 100 fF on CLK: without them single mismatch samples
* stopped at the HOLD release with 'timestep too small' at these nodes.
cbench irefm 0 1p

* a 4 us wake, then the conversion that starts at 4 us; its result is held from 6 us
vclk clks 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
rclk clks clk 1k
cclk clk 0 100f
* EN rises 20 ns in, once VDD is up with the sequencer in reset; the CLK fall at 1 us samples it
ven ens 0 pulse(0 {vdd} 20n 2n 2n 1 2)
ren ens en 1k
vmode modes 0 pwl(0 0 1n {vdd})
rmode modes mode 1k

* code 0
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k
rc4 code4 0 1k

* a capacitive sensor left on EXC and SNS
csensor exc sns 3.2p
cpar sns 0 1p
cadc vout 0 2p
cready ready 0 50f

* balanced half-bridge, Rs = Rr, with 5 pF on BRG
rbridge_s btop brg 22k
rbridge_r brg 0 22k
cbrg brg 0 5p

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

* A 1 ns step limit: with 2 ns single mismatch samples stopped at a CLK edge with
* 'timestep too small'.
.tran 1n 7u 0 1n
.save v(vout) v(vdd) v(ready)

.control
run
meas tran held find v(vout) at=6.98u
meas tran supply find v(vdd) at=6.98u
let offset_mv = (held - supply / 2) * 1e3
print offset_mv

* READY must rise before the first sample is read
meas tran vdd_ready find v(vdd) at=1u
let half = vdd_ready / 2
meas tran ready_rise when v(ready)=$&half rise=1
let ready_us = ready_rise * 1e6
print ready_us
.endc
.end
