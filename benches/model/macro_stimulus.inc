* supplies, bias, CLK and EN of the macro decks

* VDD comes up from 0 V in 1 ns, as in the macro benches, so the operating point is the
* unpowered macro.
vdd vdd 0 pwl(0 0 1n ${vdd})
vbench vbench 0 pwl(0 0 1n ${vdd})
biref vbench irefm i=10u*tanh((v(vbench)-v(irefm))/0.05)
viref irefm iref 0

* IREF floats in power-down, because gc_bias opens its entry switch. The 1 Gohm path holds it
* at the source's rail.
rbench vbench irefm 1g

* A pin's 1 pF on the bench node. Without it the slow_cold deck stopped at the HOLD release
* with 'timestep too small' at this node.
cbench irefm 0 1p

* a 4 us wake, then conversion k from the reset half that starts at 4 us + 2 us * k
vclk clks 0 pulse(0 ${vdd} 0 2n 2n 998n 2u)
rclk clks clk 1k
ven ens 0 pulse(0 ${vdd} 20n 2n 2n 1 2)
ren ens en 1k
