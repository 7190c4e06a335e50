* gibbous_cap timing: wake from power-down, three held samples at codes 0, 16 and 0, power-down
.include ../cells/gibbous_cap.spice

.include common/supplies.inc
* A pin's 1 pF on the bench's IREF node, as in the startup bench
cbench irefm 0 1p

* CLK rises every 2 us from 0. EN rises 10 ns after the CLK fall at 1 us, READY rises at
* 8 us, and EN falls 10 ns after the CLK fall at 13 us, once the hold from 12 us has ended.
* The run goes on to 15.9 us, because the VDD current takes over 1 us to settle after EN
* falls (longest at slow_cold), and stops short of the CLK rise at 16 us.
.include common/clock.inc
ven ens 0 pwl(0 0 1.01u 0 1.012u {vdd} 13.01u {vdd} 13.012u 0)
ren ens en 1k

* code 0, then code 16 for the conversion from 8 us, changed 100 ns after the CLK rises
vcode4 c4s 0 pwl(0 0 8.1u 0 8.102u {vdd} 10.1u {vdd} 10.102u 0)
.include common/code4_driven.inc

.include common/sensor.inc
.include common/idle_bridge.inc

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
