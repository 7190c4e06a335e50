* gibbous_cap bridge_offset: bridge mode, held output against VDD/2 with a balanced bridge at code 0
.include ../cells/gibbous_cap.spice
.include common/supplies.inc
* A pin's 1 pF on the bench node and 100 fF on CLK. Without them single mismatch samples
* stopped at the HOLD release with 'timestep too small' at these nodes.
cbench irefm 0 1p

* a 4 us wake, then the conversion that starts at 4 us, held from 6 us
.include common/clock.inc
cclk clk 0 100f
.include common/enable.inc
.include common/bridge_mode.inc

.include common/code0.inc

* a capacitive sensor left on EXC and SNS
.include common/sensor.inc

.include common/half_bridge.inc

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

* A 1 Tohm shunt on every node, at most 1.3 pA each. Without it single mismatch samples stopped
* at a CLK edge with 'timestep too small'.
.option rshunt=1e12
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
