* gibbous_cap settle: end of integrate and end of hold at 500 kS/s against the same conversion settled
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
* EN rises 20 ns in, once VDD is up with the sequencer in reset; the CLK fall at 1 us samples it
ven ens 0 pulse(0 {vdd} 20n 2n 2n 1 2)
ren ens en 1k
* code 16 from 200 ns into the reset half at 23 us to 200 ns into the one at 44 us
vcode4 c4s 0 pwl(0 0 23.2u 0 23.202u {vdd} 44.2u {vdd} 44.202u 0)
rc4 c4s code4 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k

csensor exc sns 3.2p
cpar sns 0 1p
cadc vout 0 2p
cready ready 0 50f

* idle half-bridge on the board, MODE low
rmode mode 0 1k
rbridge_s btop brg 22k
rbridge_r brg 0 22k
cbrg brg 0 5p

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

.tran 2n 60.1u
.save v(clks) v(xdut.vint) v(vout) v(cfcopy) i(vcfcopy) v(ready) v(vdd)

.control
run
wrdata settle_wave.txt v(clks) v(xdut.vint) v(vout) v(cfcopy) i(vcfcopy)

* READY must be up before the first read conversion at 8 us
meas tran vdd_ready find v(vdd) at=1u
let half = vdd_ready / 2
meas tran ready_rise when v(ready)=$&half rise=1
let ready_us = ready_rise * 1e6
print ready_us
.endc
.end
