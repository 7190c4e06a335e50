* gibbous_cap settle: integrator output at the end of a 1 us integrate half against a 5 us one
.include ../cells/gibbous_cap.spice

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
biref vbench irefm i=10u*tanh((v(vbench)-v(irefm))/0.05)
viref irefm iref 0

* two wake conversions, then code 0 at 500 kHz, code 0 lengthened, code 16, code 16 lengthened
vclk clks 0 pwl(0 0 2n {vdd} 1u {vdd} 1.002u 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0
+ 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0
+ 12u 0 12.002u {vdd} 13u {vdd} 13.002u 0 14u 0 14.002u {vdd} 15u {vdd} 15.002u 0
+ 20u 0 20.002u {vdd})
rclk clks clk 1k
ven ens 0 pulse(0 {vdd} 0 2n 2n 1 2)
ren ens en 1k
vcode4 c4s 0 pwl(0 0 12.2u 0 12.202u {vdd})
rc4 c4s code4 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k

csensor exc sns 3.2p
cpar sns 0 1p
cadc vout 0 2p

xdut vdd 0 iref clk en code0 code1 code2 code3 code4 exc sns vout gibbous_cap

.tran 2n 20.1u
.save v(xdut.vint)

.control
run
* VINT at the CLK rise that ends each integrate half
meas tran short0 find v(xdut.vint) at=6u
meas tran long0 find v(xdut.vint) at=12u
meas tran short16 find v(xdut.vint) at=14u
meas tran long16 find v(xdut.vint) at=20u
let error0_uv = abs(short0 - long0) * 1e6
let error16_uv = abs(short16 - long16) * 1e6
let both = vector(2)
let both[0] = error0_uv
let both[1] = error16_uv
let error_uv = vecmax(both)
print error0_uv error16_uv error_uv
.endc
.end
