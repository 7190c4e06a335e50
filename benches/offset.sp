* gibbous_cap offset: held output against VDD/2 with the 3.2 pF sensor at code 8
.include ../cells/gibbous_cap.spice
.include common/supplies.inc

* a 4 us wake, then the conversion that starts at 4 us, held from 6 us
.include common/clock.inc
.include common/enable.inc

* code 8 (3.2 pF reference)
.include common/code8.inc

.include common/sensor.inc
.include common/idle_bridge.inc

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

.tran 2n 7u
.save v(vout) v(vdd) v(ready)

.control
run
meas tran held find v(vout) at=6.98u
meas tran supply find v(vdd) at=6.98u
let offset_mv = (held - supply / 2) * 1e3
print offset_mv

* READY must rise before the first sample is read
.include common/ready.inc
.endc
.end
