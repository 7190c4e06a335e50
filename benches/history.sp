* gibbous_cap history: the first in-range conversion after the sensor clipped VOUT at either end
.include ../cells/gibbous_cap.spice
.include common/supplies.inc

* The sequencer holds the clock generator until the CLK rise at 4 us. Two 500 kS/s
* conversions beyond the range come before each read conversion, whose integrate half is
* lengthened to 10 us:
*   code 0, sensor 1.6 pF large    over-range 4 to 8 us, read: rise 8 us, fall 9 us, integrate to 19 us
*   code 16, sensor 1.6 pF small   over-range 19 to 23 us, read: rise 23 us, fall 24 us, integrate to 34 us
vclk clks 0 pwl(0 0 2n {vdd} 1u {vdd} 1.002u 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0
+ 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0
+ 8u 0 8.002u {vdd} 9u {vdd} 9.002u 0 19u 0 19.002u {vdd} 20u {vdd} 20.002u 0
+ 21u 0 21.002u {vdd} 22u {vdd} 22.002u 0 23u 0 23.002u {vdd} 24u {vdd} 24.002u 0
+ 34u 0 34.002u {vdd})
rclk clks clk 1k
.include common/enable.inc
* code 16 from 200 ns into the reset half at 19 us
vcode4 c4s 0 pwl(0 0 19.2u 0 19.202u {vdd})
.include common/code4_driven.inc

* Sensor beyond the range. Part of the SNS parasitic goes to a source that copies EXC's
* step four times over, up (a larger sensor) or down (a smaller one), so its 0.4 pF acts
* as 1.6 pF of sensor while SEL is set. SEL changes 200 ns into a reset half, with EXC
* resting on analog ground. While SEL is 0 that source is a DC level, so SNS sees the same
* 1 pF as in the other benches.
csensor exc sns 3.2p
cpar sns 0 0.6p
cover sns over 0.4p
* without the 1 kohm the transient stops with 'timestep too small' at the first SEL edge
rover over overs 1k
bover overs 0 v={vdd/2} + 4 * v(sel) * (v(exc) - {vdd/2})
vsel sel 0 pwl(0 0 4.2u 0 4.202u 1 8.2u 1 8.202u 0 19.2u 0 19.202u -1 23.2u -1 23.202u 0)
cadc vout 0 2p
cready ready 0 50f
.include common/idle_bridge.inc

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

.include common/cf_copy.inc

.tran 2n 34.1u
.save v(clks) v(xdut.vint) v(vout) v(cfcopy) i(vcfcopy) v(ready) v(vdd)

.control
run
wrdata history_wave.txt v(clks) v(xdut.vint) v(vout) v(cfcopy) i(vcfcopy)

* READY must be up before the first read conversion at 8 us
.include common/ready.inc
.endc
.end
