* gibbous_cap bridge_settle: bridge mode, end of integrate at the window ends against the same conversion settled
.include ../cells/gibbous_cap.spice

* Supplies and bias. VDD comes up from 0 V in 1 ns, so the operating point is the unpowered
* macro: the power-down operating point, held mostly by off devices, converged or failed on
* small changes to the circuit.
vdd vdd 0 pwl(0 0 1n {vdd})
vbench vbench 0 pwl(0 0 1n {vdd})
biref vbench irefm i=10u*tanh((v(vbench)-v(irefm))/0.05)
viref irefm iref 0
* IREF floats in power-down, because gc_bias opens its entry switch; the 1 Gohm path holds
* it at the source's rail.
rbench vbench irefm 1g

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
* EN rises 20 ns in with MODE high; the CLK fall at 1 us samples both
ven ens 0 pulse(0 {vdd} 20n 2n 2n 1 2)
ren ens en 1k
vmode modes 0 pwl(0 0 1n {vdd})
rmode modes mode 1k

* Rs moves 200 ns into the integrate half before each read conversion, while the plates are
* off BRG, and CODE 200 ns into its reset half
vcode4 c4s 0 pwl(0 0 8.2u 0 8.202u {vdd} 27.2u {vdd} 27.202u 0)
rc4 c4s code4 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k

* Bridge: Rs from BTOP to BRG in kohm as a node voltage, Rr = 22 kohm, 5 pF on BRG
vrs rs 0 pwl(0 15 7.2u 15 7.202u 60 26.2u 60 26.202u 15)
bsensor btop brg i=(v(btop)-v(brg))/(v(rs)*1k)
rbridge_r brg 0 22k
cbrg brg 0 5p

* a capacitive sensor left on EXC and SNS, and the ADC load
csensor exc sns 3.2p
cpar sns 0 1p
cadc vout 0 2p
cready ready 0 50f

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

* bench copy of Cf, charged by a 1 V ramp, for the leakage current
xcf1 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf2 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf3 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf4 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf5 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf6 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf7 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf8 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf9 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf10 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf11 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf12 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf13 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf14 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf15 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf16 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf17 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf18 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf19 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf20 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf21 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf22 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf23 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf24 cfcopy 0 cap_cmim w=5.72u l=5.72u
vcfcopy cfcopy 0 pwl(0 0 0.2u 0 1.2u 1)

.tran 2n 42.1u
.save v(clks) v(xdut.vint) v(vout) v(cfcopy) i(vcfcopy) v(brg) v(ready) v(vdd)

.control
run
wrdata bridge_settle_wave.txt v(clks) v(xdut.vint) v(vout) v(cfcopy) i(vcfcopy) v(brg)

* READY must be up before the first read conversion at 8 us
meas tran vdd_ready find v(vdd) at=1u
let half = vdd_ready / 2
meas tran ready_rise when v(ready)=$&half rise=1
let ready_us = ready_rise * 1e6
print ready_us
.endc
.end
