* gibbous_cap timing: wake from power-down, three held samples at codes 0, 16 and 0, power-down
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
cbench irefm 0 1p

* CLK rises every 2 us from 0. EN rises 10 ns after the CLK fall at 1 us, READY rises at
* 8 us, and EN falls 10 ns after the CLK fall at 13 us, once the hold from 12 us has ended.
* The run goes on to 15.9 us, because the VDD current takes over 1 us to settle after EN
* falls (longest at slow_cold), and stops short of the CLK rise at 16 us.
vclk clks 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
rclk clks clk 1k
ven ens 0 pwl(0 0 1.01u 0 1.012u {vdd} 13.01u {vdd} 13.012u 0)
ren ens en 1k

* code 0, then code 16 for the conversion from 8 us, changed 100 ns after the CLK rises
vcode4 c4s 0 pwl(0 0 8.1u 0 8.102u {vdd} 10.1u {vdd} 10.102u 0)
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

.tran 5n 15.9u
.save v(clk) v(en) v(ready) v(vout) v(xdut.xcore.rst) v(xdut.xcore.int) v(xdut.xcore.she)
+ i(vdd) v(iref) i(viref) v(vdd)

.control
* Two files of the same nets: every time point the simulator took, for the timing figures,
* and the run linearized to the 5 ns step, about 3000 points, for a timing diagram. The VDD
* current is written as drawn from the supply, positive.
run
meas tran iref_awake_v avg v(iref) from=11u to=12u
meas tran iref_current avg i(viref) from=11u to=12u
let iref_awake_ua = iref_current * 1e6
print iref_awake_ua
let supply_ua = -i(vdd) * 1e6
set wr_singlescale
set wr_vecnames
wrdata timing_edges.txt v(clk) v(en) v(xdut.xcore.rst) v(xdut.xcore.int) v(xdut.xcore.she) v(vout) v(ready) supply_ua v(vdd)
linearize v(clk) v(en) v(xdut.xcore.rst) v(xdut.xcore.int) v(xdut.xcore.she) v(vout) v(ready) supply_ua v(vdd)
wrdata timing_diagram.txt v(clk) v(en) v(xdut.xcore.rst) v(xdut.xcore.int) v(xdut.xcore.she) v(vout) v(ready) supply_ua v(vdd)
.endc
.end
