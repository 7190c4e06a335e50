* gibbous_cap noise: .noise of each frozen state, combined into one held sample in gibbous/noise.py (an estimate)
.include ../cells/gibbous_cap.spice
.param rst_on=1 rstd_on=1 int_on=0 she_on=0

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
biref vbench irefm i=10u*tanh((v(vbench)-v(irefm))/0.05)
viref irefm iref 0
ven en 0 {vdd}

* reference input for the noise runs, which only need a source with an AC value
vref ref 0 dc 0 ac 1
rref ref 0 1k noisy=0

* charge probe into SNS, given an AC value only for the charge-gain run
iprobe 0 sns dc 0 ac 0

* static phases
vrst rst 0 {rst_on*vdd}
vrstb rstb 0 {(1-rst_on)*vdd}
vrstd rstd 0 {rstd_on*vdd}
vrstdb rstdb 0 {(1-rstd_on)*vdd}
vint int 0 {int_on*vdd}
vintb intb 0 {(1-int_on)*vdd}
vshe she 0 {she_on*vdd}
vsheb sheb 0 {(1-she_on)*vdd}

.include common/code8.inc

csensor exc sns 3.2p
cpar sns 0 1p
cadc vout 0 2p

* Noiseless 1 Gohm DC paths, bench parts: across Cf while the reset switch is open,
* and across Ch while the hold loop is open.
rdc vint sns 1g noisy=0
rdcx vout x 1g noisy=0

* idle half-bridge on the board, capacitive mode
.include common/half_bridge.inc

xdut vdd 0 iref en en 0 0 code0 code1 code2 code3 code4 rst rstb rstd rstdb int intb she sheb
+ exc sns brg btop vout vout vint vint agnd agnd x gibbous_cap_path

* Charge on the integrator input node over Cf, in volts at the output. The node is
* isolated from the RST fall on, so its charge freezes then, with every plate still
* on AGND. The bottom plates are later driven from the rails, which makes their noise
* after that instant irrelevant (bottom-plate sampling).
* cfb starts at the drawn 24 units and is replaced by the charge gain measured below.
.param cunit={50f*cap_cpara}
.param cfb={24*cunit}
bcharge charge 0 v={3.2p/cfb}*(v(sns)-v(exc)) + {1p/cfb}*v(sns)
+ + {cunit/cfb}*(28*(v(sns)-v(xdut.xref.pfa)) + 28*(v(sns)-v(xdut.xref.pfb)) + 1*(v(sns)-v(xdut.xref.pb0)) + 2*(v(sns)-v(xdut.xref.pb1))
+ + 4*(v(sns)-v(xdut.xref.pb2)) + 8*(v(sns)-v(xdut.xref.pb3)) + 16*(v(sns)-v(xdut.xref.pb4)))
+ + v(sns) - v(vint)

* analog-ground error as the held output sees it at balance: AGNDQ once, AGND times (Cs + Cref)/Cf
bground ground 0 v=v(xdut.agndq) + {(3.2p + 64*cunit)/cfb}*v(agnd)

.control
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
.endc
.end
