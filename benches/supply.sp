* gibbous_cap supply: active and power-down currents, and power-up with EN low
.include ../cells/gibbous_cap.spice
.param clk_stop=1 ramp=1n en_fall=10u bridge_mode=0

* supplies and bias
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbench vbench 0 {vdd}
.include common/iref.inc

* CLK rises every 2 us until clk_stop, which holds it low from then on
vclkraw clkraw 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
bclk clks 0 v=v(clkraw)*(time < clk_stop ? 1 : 0)
rclk clks clk 1k
ven ens 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall+2n} 0)
ren ens en 1k

.include common/code8.inc

.include common/sensor.inc

* Half-bridge on the board at balance, idle with MODE low, or read with bridge_mode=1, so the
* active current counts the bridge's own and the power-down current follows a bridge read.
vmode modes 0 {bridge_mode*vdd}
rmode modes mode 1k
.include common/half_bridge.inc

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

.tran 5n 30u
.save i(vdd) i(viref)

.control
* Each run leaves its measures in a plot of its own, so every figure is
* printed right after the run that made it.

* converting from 6 us, then EN low at 10 us with CLK running
run
meas tran active_avg avg i(vdd) from=6u to=10u
meas tran vdd_run avg i(vdd) from=25u to=30u
meas tran iref_run avg i(viref) from=25u to=30u
let active_ua = abs(active_avg) * 1e6
let sleep_run_na = (abs(vdd_run) + abs(iref_run)) * 1e9
print active_ua sleep_run_na
set sleep_run = "$&sleep_run_na"

* CLK stopped at EN's fall
alterparam clk_stop=10u
reset
run
meas tran vdd_stop avg i(vdd) from=25u to=30u
meas tran iref_stop avg i(viref) from=25u to=30u
let sleep_stop_na = (abs(vdd_stop) + abs(iref_stop)) * 1e9
let both = vector(2)
let both[0] = $sleep_run
let both[1] = sleep_stop_na
let sleep_na = vecmax(both)
print sleep_stop_na sleep_na

* supply ramped up with EN low from the start
alterparam clk_stop=1
alterparam en_fall=0
alterparam ramp=5u
reset
run
meas tran vdd_ramp avg i(vdd) from=25u to=30u
meas tran iref_ramp avg i(viref) from=25u to=30u
let sleep_ramp_na = (abs(vdd_ramp) + abs(iref_ramp)) * 1e9
print sleep_ramp_na
.endc
.end
