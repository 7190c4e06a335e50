* gibbous_cap startup: EN rises from power-down with analog ground discharged, at two phases against CLK
.include ../cells/gibbous_cap.spice
.param en_rise=1.01u
.include common/supplies.inc
* A pin's 1 pF on the bench node. Without it the run at tt stopped at the HOLD release with
* 'timestep too small' at this node.
cbench irefm 0 1p

* CLK rises every 2 us from 0, and EN rises 10 ns after a CLK fall (early) or a CLK rise (late)
vclk clks 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
rclk clks clk 1k
ven ens 0 pwl(0 0 {en_rise} 0 {en_rise+2n} {vdd})
ren ens en 1k

* code 0, the largest output swing
.include common/code0.inc

.include common/sensor.inc
.include common/idle_bridge.inc

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

.tran 5n 19u
.save v(vout) v(ready) v(vdd) v(xdut.agnd) v(xdut.xcore.xpath.agndq) v(xdut.xcore.rst) i(vdd) i(viref)

.control
* Each held sample is read 20 ns before the CLK fall that ends its hold, with READY at that
* instant. A file holds EN's time and VDD, then the time, value and READY level of each sample.
* Two more files hold AGND, AGNDQ and RST, and the currents of the VDD and IREF sources with
* READY, against time over the whole run.

* EN 10 ns after a CLK fall
run
meas tran supply find v(vdd) at=1u
let record = vector(26)
let record[0] = 1.01e-6
let record[1] = supply
let k = 0
while k < 8
  let t = 4.98e-6 + 2e-6 * k
  meas tran sample find v(vout) at=$&t
  meas tran level find v(ready) at=$&t
  let record[2 + 3 * k] = t
  let record[3 + 3 * k] = sample
  let record[4 + 3 * k] = level
  let k = k + 1
end
set wr_singlescale
wrdata startup_early_ground.txt v(xdut.agnd) v(xdut.xcore.xpath.agndq) v(xdut.xcore.rst)
wrdata startup_early_supply.txt i(vdd) i(viref) v(ready)
unset wr_singlescale
setplot new
let data = tran1.record
wrdata startup_early.txt data

* EN 10 ns after a CLK rise
alterparam en_rise=2.01u
reset
run
meas tran supply find v(vdd) at=1u
let record = vector(26)
let record[0] = 2.01e-6
let record[1] = supply
let k = 0
while k < 8
  let t = 4.98e-6 + 2e-6 * k
  meas tran sample find v(vout) at=$&t
  meas tran level find v(ready) at=$&t
  let record[2 + 3 * k] = t
  let record[3 + 3 * k] = sample
  let record[4 + 3 * k] = level
  let k = k + 1
end
set wr_singlescale
wrdata startup_late_ground.txt v(xdut.agnd) v(xdut.xcore.xpath.agndq) v(xdut.xcore.rst)
wrdata startup_late_supply.txt i(vdd) i(viref) v(ready)
unset wr_singlescale
setplot new
let data = tran2.record
wrdata startup_late.txt data
.endc
.end
