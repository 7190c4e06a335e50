* gibbous_cap late code change: CODE from 0 to 16 shortly before the CLK fall, against a change 100 ns after the rise
.include ../cells/gibbous_cap.spice
.param code_at=6.1u

.include common/supplies.inc
* A pin's 1 pF on the bench's IREF node, as in the startup bench
cbench irefm 0 1p

* a 4 us wake, a code 0 conversion from 4 us held from 6 us, and the conversion from 6 us
.include common/clock.inc
* EN rises 20 ns in, once VDD is up with the sequencer in reset
.include common/enable.inc

* CODE goes from 0 to 16 at code_at, in the CLK-high half from 6 us to 7 us
vcode4 c4s 0 pwl(0 0 {code_at} 0 {code_at+2n} {vdd})
.include common/code4_driven.inc

.include common/sensor.inc
.include common/idle_bridge.inc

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
