* gibbous_cap settle: end of integrate and end of hold at 500 kS/s against the same conversion settled
.include ../cells/gibbous_cap.spice
.include common/supplies.inc

* The sequencer holds the clock generator until the CLK rise at 4 us. Each read conversion
* follows two whole 500 kS/s periods at the previous code and has its integrate half
* lengthened to 10 us, and the last two have their hold lengthened to 5 us as well:
*   code 0 after code 0    rise 8 us, fall 9 us, integrate to 19 us
*   code 16 after code 0   rise 23 us, fall 24 us, integrate to 34 us, hold to 39 us
*   code 0 after code 16   rise 44 us, fall 45 us, integrate to 55 us, hold to 60 us
vclk clks 0 pwl(0 0 2n {vdd} 1u {vdd} 1.002u 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0
+ 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0
+ 8u 0 8.002u {vdd} 9u {vdd} 9.002u 0 19u 0 19.002u {vdd} 20u {vdd} 20.002u 0
+ 21u 0 21.002u {vdd} 22u {vdd} 22.002u 0 23u 0 23.002u {vdd} 24u {vdd} 24.002u 0
+ 34u 0 34.002u {vdd} 39u {vdd} 39.002u 0 40u 0 40.002u {vdd} 41u {vdd} 41.002u 0
+ 42u 0 42.002u {vdd} 43u {vdd} 43.002u 0 44u 0 44.002u {vdd} 45u {vdd} 45.002u 0
+ 55u 0 55.002u {vdd} 60u {vdd} 60.002u 0)
rclk clks clk 1k
.include common/enable.inc
* code 16 from 200 ns into the reset half at 23 us to 200 ns into the one at 44 us
vcode4 c4s 0 pwl(0 0 23.2u 0 23.202u {vdd} 44.2u {vdd} 44.202u 0)
.include common/code4_driven.inc

.include common/sensor.inc
.include common/idle_bridge.inc

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

.include common/cf_copy.inc

.tran 2n 60.1u
.save v(clks) v(xdut.vint) v(vout) v(cfcopy) i(vcfcopy) v(ready) v(vdd)

.control
run
wrdata settle_wave.txt v(clks) v(xdut.vint) v(vout) v(cfcopy) i(vcfcopy)

* READY must be up before the first read conversion at 8 us
.include common/ready.inc
.endc
.end
