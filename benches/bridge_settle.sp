* gibbous_cap bridge_settle: bridge mode, end of integrate at the window ends against the same conversion settled
.include ../cells/gibbous_cap.spice
.include common/supplies.inc

* The sequencer holds the clock generator until the CLK rise at 4 us. Each read conversion
* follows two whole 500 kS/s periods at the other window end and has its reset half lengthened
* to 5 us, for BRG's settled level with the plates on it, and its integrate half to 10 us:
*   code 16, Rs = 60 kohm after code 0, Rs = 15 kohm    rise 8 us, fall 13 us, integrate to 23 us
*   code 0, Rs = 15 kohm after code 16, Rs = 60 kohm    rise 27 us, fall 32 us, integrate to 42 us
vclk clks 0 pwl(0 0 2n {vdd} 1u {vdd} 1.002u 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0
+ 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0
+ 8u 0 8.002u {vdd} 13u {vdd} 13.002u 0 23u 0 23.002u {vdd} 24u {vdd} 24.002u 0
+ 25u 0 25.002u {vdd} 26u {vdd} 26.002u 0 27u 0 27.002u {vdd} 32u {vdd} 32.002u 0
+ 42u 0 42.002u {vdd})
rclk clks clk 1k
* EN rises 20 ns in with MODE high, and the CLK fall at 1 us samples both
.include common/enable.inc
.include common/bridge_mode.inc

* Rs moves 200 ns into the integrate half before each read conversion, while the plates are
* off BRG, and CODE 200 ns into its reset half
vcode4 c4s 0 pwl(0 0 8.2u 0 8.202u {vdd} 27.2u {vdd} 27.202u 0)
.include common/code4_driven.inc

* Bridge: Rs from BTOP to BRG in kohm as a node voltage, Rr = 22 kohm, 5 pF on BRG
vrs rs 0 pwl(0 15 7.2u 15 7.202u 60 26.2u 60 26.202u 15)
bsensor btop brg i=(v(btop)-v(brg))/(v(rs)*1k)
rbridge_r brg 0 22k
cbrg brg 0 5p

* a capacitive sensor left on EXC and SNS, and the ADC load
.include common/sensor.inc

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

.include common/cf_copy.inc

.tran 2n 42.1u
.save v(clks) v(xdut.vint) v(vout) v(cfcopy) i(vcfcopy) v(brg) v(ready) v(vdd)

.control
run
wrdata bridge_settle_wave.txt v(clks) v(xdut.vint) v(vout) v(cfcopy) i(vcfcopy) v(brg)

* READY must be up before the first read conversion at 8 us
.include common/ready.inc
.endc
.end
