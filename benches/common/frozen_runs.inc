* .noise runs of every frozen state, for the .control section of a noise bench

set filetype=ascii

* Charge gain in integrate: an AC charge into SNS against VINT, as a capacitance. The
* imaginary part of the admittance leaves out the 1 Gohm path, and at 1 kHz the OTA
* still has its DC gain, so this is Cf over the settled integrator's finite-gain loss.
alterparam rst_on=0
alterparam rstd_on=0
alterparam int_on=1
alterparam she_on=1
reset
alter iprobe acmag=1
ac lin 1 1k 1k
let charge_gain_f = imag(-1 / v(vint)) / (2 * pi * 1e3)
print charge_gain_f > noise_charge_gain.txt
alterparam cfb=$&charge_gain_f
alterparam rst_on=1
alterparam rstd_on=1
alterparam int_on=0
alterparam she_on=0
reset

* The OTA and hold-buffer terms start at 100 kHz, because the auto-zero and the
* flip-around hold difference their slower noise. Nothing differences the frozen
* switch charge or analog ground, so those terms start at 1 Hz.

* reset and hold: RST, RSTD high
noise v(charge) vref dec 10 100k 10g 1
setplot noise2
write noise_reset_ota.raw
reset
noise v(charge) vref dec 10 1 10g 1
setplot noise4
write noise_reset_switches.raw
reset
noise v(ground) vref dec 10 1 10g 1
setplot noise6
write noise_ground.raw
reset
noise v(vout) vref dec 10 100k 10g 1
setplot noise8
write noise_hold_vout.raw

* integrate and sample: the hold capacitor freezes P against X at the SHE fall
alterparam rst_on=0
alterparam rstd_on=0
alterparam int_on=1
alterparam she_on=1
reset
noise v(xdut.xhold.p,x) vref dec 10 100k 10g 1
setplot noise10
write noise_sample_ch.raw

* operating points of both states, for comparison with a transient
op
print v(agnd) v(xdut.agndq) v(vint) v(vout) v(x)
alterparam rst_on=1
alterparam rstd_on=1
alterparam int_on=0
alterparam she_on=0
reset
op
print v(agnd) v(xdut.agndq) v(vint) v(vout) v(x)
