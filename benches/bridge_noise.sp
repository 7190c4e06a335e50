* gibbous_cap bridge_noise: bridge mode, .noise of each frozen state with a balanced bridge, combined in gibbous/noise.py (an estimate)
.include ../cells/gibbous_cap.spice
.param rst_on=1 rstd_on=1 int_on=0 she_on=0

.include common/frozen_stimulus.inc

.include common/code0.inc

* a capacitive sensor left on EXC and SNS
.include common/frozen_loads.inc

* Balanced half-bridge, Rs = Rr = 22 kohm, with 5 pF on BRG. Its resistors make noise, because
* their kT/C on the fixed plates is part of every bridge sample.
.include common/half_bridge.inc

xdut vdd 0 iref en en en 0 code0 code1 code2 code3 code4 rst rstb rstd rstdb int intb she sheb
+ exc sns brg btop vout vout vint vint agnd agnd x gibbous_cap_path

.include common/frozen_charge.inc

* Analog-ground error as the held output sees it at code 0 in bridge mode: AGNDQ once. The
* fixed plates step between BRG and the rails, and EXC and the unselected units rest on AGND
* in both halves, so AGND moves no charge.
bground ground 0 v=v(xdut.agndq)

* fixed part as a voltage, read after an operating point, for the output per ohm of Rs
vcfix cfix 0 {56*cunit}

.control
.include common/frozen_runs.inc
let cfix_f = v(cfix)
print cfix_f > noise_fixed_cap.txt
.endc
.end
