* gibbous_cap noise: .noise in each phase configuration, combined in gibbous/noise.py (an estimate)
.include ../cells/gibbous_cap.spice
.param clk_level=1

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
biref vbench irefm i=10u*tanh((v(vbench)-v(irefm))/0.05)
viref irefm iref 0

* static phases, code 8
vclk clk 0 dc {clk_level*vdd} ac 1
ven en 0 {vdd}
vhigh high 0 {vdd}
rc3 high code3 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc4 code4 0 1k

csensor exc sns 3.2p
cpar sns 0 1p
cadc vout 0 2p

* noiseless 1 Gohm DC path for the integrator while its reset switch is open (bench part)
rdc vint sns 1g noisy=0

xdut vdd 0 iref clk en en 0 code0 code1 code2 code3 code4 exc sns vout vout vint vint agnd agnd
+ gibbous_cap_core

.control
* Noise is integrated from 100 kHz, because the auto-zero removes slower noise.

* reset: the noise of SNS against AGND that is frozen when RST opens; the sensor
* and all plates rest on AGND then, so this voltage sets the charge error
noise v(sns,agnd) vclk dec 10 100k 10g
setplot noise2
let reset_sns = onoise_total

* integrate: noise on VINT at the sampling instant, and on the hold buffer input
alterparam clk_level=0
reset
noise v(vint) vclk dec 10 100k 10g
setplot noise4
let integrate_vint = onoise_total
reset
noise v(vout) vclk dec 10 100k 10g
setplot noise6
let sample_vout = onoise_total

let sigmas = vector(3)
let sigmas[0] = noise2.reset_sns
let sigmas[1] = noise4.integrate_vint
let sigmas[2] = sample_vout
print sigmas
setplot new
let data = noise6.sigmas
wrdata noise_sigmas.txt data
.endc
.end
