* gibbous_cap bridge_startup: bridge mode, EN rises from power-down at two phases against CLK, and once with BRG open
.include ../cells/gibbous_cap.spice
.param en_rise=1.01u open=0
.include common/supplies.inc

* CLK rises every 2 us from 0, and EN rises 10 ns after a CLK fall (early) or a CLK rise (late)
vclk clks 0 pulse(0 {vdd} 0 2n 2n 998n 2u)
rclk clks clk 1k
ven ens 0 pwl(0 0 {en_rise} 0 {en_rise+2n} {vdd})
ren ens en 1k
.include common/bridge_mode.inc

.include common/code0.inc

.include common/sensor.inc

* Bridge at the top end of the code-0 window (Rs = 15 kohm), or open with 5 pF on BRG. The
* open pin starts at mid-supply, the level that the plates' charge sharing would leave.
.param rs_bench={open ? 1e12 : 15k} rr_bench={open ? 1e12 : 22k}
rbridge_s btop brg {rs_bench}
rbridge_r brg 0 {rr_bench}
cbrg brg 0 5p
.model precharge sw vt=0.5 vh=0 ron=1k roff=1e12
vpre pre 0 0.6
vpreset preset 0 pwl(0 {open} 10n {open} 11n 0)
spre pre brg preset 0 precharge

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

.tran 5n 19u
.save v(vout) v(ready) v(vdd) v(brg)

.control
* Each held sample is read 20 ns before the CLK fall that ends its hold, with READY at that
* instant. A file holds EN's time and VDD, then the time, value and READY level of each sample.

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
setplot new
let data = tran1.record
wrdata bridge_startup_early.txt data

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
setplot new
let data = tran2.record
wrdata bridge_startup_late.txt data
* BRG open, EN 10 ns after a CLK fall
alterparam en_rise=1.01u
alterparam open=1
reset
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
setplot new
let data = tran3.record
wrdata bridge_startup_open.txt data
.endc
.end
