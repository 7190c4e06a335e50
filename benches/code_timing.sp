* gibbous_cap code timing: a CODE change 100 ns after the CLK rise must leave the held sample alone
.include ../cells/gibbous_cap.spice
.param code_at=1
.include common/supplies.inc

* a 4 us wake, then a code 0 conversion from 4 us whose result is held from 6 us
.include common/clock.inc
.include common/enable.inc

* CODE goes from 0 to 16 at code_at, during the hold
vcode4 c4s 0 pwl(0 0 {code_at} 0 {code_at+2n} {vdd})
.include common/code4_driven.inc

.include common/sensor.inc
.include common/idle_bridge.inc

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

.tran 2n 7u
.save v(vout) v(ready) v(vdd)

.control
* held sample 20 ns before the CLK fall, with CODE steady
run
meas tran steady find v(vout) at=6.98u
set steady = "$&steady"

* READY must rise before the first sample is read
.include common/ready.inc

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
