* gibbous_cap loop: Tian probe at each loop-break port, CLK held high (reset and hold) and low (integrate and sample), VINT at its reset level and at both ends of its range
.include ../cells/gibbous_cap.spice
.param clk_level=1 ota=0 agnd=0 buffer=0 vmode=0 imode=0 end_low=0 end_high=0
.param vint_low=0.21 vint_high={vdd-0.25}

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
biref vbench irefm i=10u*tanh((v(vbench)-v(irefm))/0.05)
viref irefm iref 0

* static phases and enables
vclk clk 0 {clk_level*vdd}
ven en 0 {vdd}
.include common/code8.inc

csensor exc sns 3.2p
cpar sns 0 1p
cadc vout 0 2p

* Probes: each voltage source joins its port pair at DC, and only the probe
* under test is excited.
viota vint vint_fb dc 0 ac {ota*vmode}
iiota 0 vint dc 0 ac {ota*imode}
viagnd agnd agnd_fb dc 0 ac {agnd*vmode}
iiagnd 0 agnd dc 0 ac {agnd*imode}
vibuf vout vout_fb dc 0 ac {buffer*vmode}
iibuf 0 vout dc 0 ac {buffer*imode}

* Bench DC paths. With the reset switch open, 20 Mohm and a DC source from VINT_FB to SNS
* set VINT about vdc above the OTA's input level, at the reset level or at either end of the
* range. At 0.25 nA of INM leakage the resistor moves VINT by 5 mV, and across Cf it shifts
* the phase at a 1 MHz crossover by under 0.5 degrees. The 1 Gohm from VOUT_FB to X sets the
* buffer input while the hold loop runs through Ch alone.
rdc vint_fb vint_dc 20meg noisy=0
vdc vint_dc sns dc {end_low*(vint_low-vdd/2) + end_high*(vint_high-vdd/2)}
rdcx vout_fb x 1g noisy=0

* The operating point at the ends of the range converges at slow_cold only from a guess
* that puts both sides of the DC path at the level that the source sets.
.param vint_guess={vdd/2 + end_low*(vint_low-vdd/2) + end_high*(vint_high-vdd/2)}
.nodeset v(vint)={vint_guess} v(vint_fb)={vint_guess} v(vint_dc)={vint_guess}

* At the ss corners the operating point converges directly only with guesses for analog
* ground's one-shot and follower, the same that the model's block deck gives gc_agnd, and
* for the reset-phase load and the hold.
.nodeset v(xdut.xpath.xagnd.tmr)={vdd} v(xdut.xpath.xagnd.predb)={vdd} v(xdut.xpath.ib_agnd)={vdd-0.6}
.nodeset v(agnd)={vdd/2} v(xdut.xpath.agndq)={vdd/2}
.nodeset v(xdut.xpath.xagnd.o1)={vdd-0.62} v(xdut.xpath.xagnd.mir)={vdd-0.62} v(xdut.xpath.xagnd.tail)=0.3
.nodeset v(xdut.xpath.xagnd.nbias)=0.45 v(xdut.xpath.xagnd.nbf)=0.45
* the reset-phase load, on VINT in reset and on AGND in integrate, and the hold's nodes
.nodeset v(xdut.xpath.xhold.ld)={vdd/2} v(sns)={vdd/2}
.nodeset v(vout)={vdd/2} v(vout_fb)={vdd/2} v(x)={vdd/2} v(xdut.xpath.xhold.p)={vdd/2}

* idle half-bridge on the board, capacitive mode
.include common/half_bridge.inc

xdut vdd 0 iref clk en en 0 0 0 code0 code1 code2 code3 code4 exc sns brg btop vout vout_fb vint vint_fb agnd agnd_fb x
+ gibbous_cap_core

.control
* Tian: T = -1/(1 - 1/(2 (I1 V2 - V1 I2) + V1 + I2)), run 1 voltage injection, run 2 current injection.
* The phase margin is 180 degrees plus the phase of T where |T| falls through 1.

* ota, reset
alterparam clk_level=1
alterparam ota=1
alterparam agnd=0
alterparam buffer=0
alterparam end_low=0
alterparam end_high=0
alterparam vmode=1
alterparam imode=0
reset
ac dec 20 10 1g
let v1 = v(vint)
let i1 = i(viota)
alterparam vmode=0
alterparam imode=1
reset
ac dec 20 10 1g
let t = -1/(1 - 1/(2*(ac1.i1*v(vint) - ac1.v1*i(viota)) + ac1.v1 + i(viota)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac ota_reset_fc when tmag=1 fall=1
meas ac ota_reset_phase find tph when tmag=1 fall=1
let ota_reset_dc_db = db(tmag[0])
let ota_reset_pm_deg = 180 + ota_reset_phase
print ota_reset_dc_db ota_reset_pm_deg
set ota_reset = "$&ota_reset_pm_deg"

* ota, integrate at the reset level
alterparam clk_level=0
alterparam ota=1
alterparam agnd=0
alterparam buffer=0
alterparam end_low=0
alterparam end_high=0
alterparam vmode=1
alterparam imode=0
reset
ac dec 20 10 1g
let v1 = v(vint)
let i1 = i(viota)
alterparam vmode=0
alterparam imode=1
reset
ac dec 20 10 1g
let t = -1/(1 - 1/(2*(ac3.i1*v(vint) - ac3.v1*i(viota)) + ac3.v1 + i(viota)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac ota_integrate_fc when tmag=1 fall=1
meas ac ota_integrate_phase find tph when tmag=1 fall=1
let ota_integrate_dc_db = db(tmag[0])
let ota_integrate_pm_deg = 180 + ota_integrate_phase
print ota_integrate_dc_db ota_integrate_pm_deg
set ota_integrate = "$&ota_integrate_pm_deg"

* ota, integrate at the bottom of the range
alterparam clk_level=0
alterparam ota=1
alterparam agnd=0
alterparam buffer=0
alterparam end_low=1
alterparam end_high=0
alterparam vmode=1
alterparam imode=0
reset
ac dec 20 10 1g
let v1 = v(vint)
let i1 = i(viota)
alterparam vmode=0
alterparam imode=1
reset
ac dec 20 10 1g
let t = -1/(1 - 1/(2*(ac5.i1*v(vint) - ac5.v1*i(viota)) + ac5.v1 + i(viota)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac ota_integrate_low_fc when tmag=1 fall=1
meas ac ota_integrate_low_phase find tph when tmag=1 fall=1
let ota_integrate_low_dc_db = db(tmag[0])
let ota_integrate_low_pm_deg = 180 + ota_integrate_low_phase
print ota_integrate_low_dc_db ota_integrate_low_pm_deg
set ota_integrate_low = "$&ota_integrate_low_pm_deg"

* ota, integrate at the top of the range
alterparam clk_level=0
alterparam ota=1
alterparam agnd=0
alterparam buffer=0
alterparam end_low=0
alterparam end_high=1
alterparam vmode=1
alterparam imode=0
reset
ac dec 20 10 1g
let v1 = v(vint)
let i1 = i(viota)
alterparam vmode=0
alterparam imode=1
reset
ac dec 20 10 1g
let t = -1/(1 - 1/(2*(ac7.i1*v(vint) - ac7.v1*i(viota)) + ac7.v1 + i(viota)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac ota_integrate_high_fc when tmag=1 fall=1
meas ac ota_integrate_high_phase find tph when tmag=1 fall=1
let ota_integrate_high_dc_db = db(tmag[0])
let ota_integrate_high_pm_deg = 180 + ota_integrate_high_phase
print ota_integrate_high_dc_db ota_integrate_high_pm_deg
set ota_integrate_high = "$&ota_integrate_high_pm_deg"

* agnd, integrate
alterparam clk_level=0
alterparam ota=0
alterparam agnd=1
alterparam buffer=0
alterparam end_low=0
alterparam end_high=0
alterparam vmode=1
alterparam imode=0
reset
ac dec 20 10 1g
let v1 = v(agnd)
let i1 = i(viagnd)
alterparam vmode=0
alterparam imode=1
reset
ac dec 20 10 1g
let t = -1/(1 - 1/(2*(ac9.i1*v(agnd) - ac9.v1*i(viagnd)) + ac9.v1 + i(viagnd)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac agnd_integrate_fc when tmag=1 fall=1
meas ac agnd_integrate_phase find tph when tmag=1 fall=1
let agnd_integrate_dc_db = db(tmag[0])
let agnd_integrate_pm_deg = 180 + agnd_integrate_phase
print agnd_integrate_dc_db agnd_integrate_pm_deg
set agnd_integrate = "$&agnd_integrate_pm_deg"

* agnd, reset
alterparam clk_level=1
alterparam ota=0
alterparam agnd=1
alterparam buffer=0
alterparam vmode=1
alterparam imode=0
reset
ac dec 20 10 1g
let v1 = v(agnd)
let i1 = i(viagnd)
alterparam vmode=0
alterparam imode=1
reset
ac dec 20 10 1g
let t = -1/(1 - 1/(2*(ac11.i1*v(agnd) - ac11.v1*i(viagnd)) + ac11.v1 + i(viagnd)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac agnd_reset_fc when tmag=1 fall=1
meas ac agnd_reset_phase find tph when tmag=1 fall=1
let agnd_reset_dc_db = db(tmag[0])
let agnd_reset_pm_deg = 180 + agnd_reset_phase
print agnd_reset_dc_db agnd_reset_pm_deg
set agnd_reset = "$&agnd_reset_pm_deg"

* buffer, sample
alterparam clk_level=0
alterparam ota=0
alterparam agnd=0
alterparam buffer=1
alterparam vmode=1
alterparam imode=0
reset
ac dec 20 10 1g
let v1 = v(vout)
let i1 = i(vibuf)
alterparam vmode=0
alterparam imode=1
reset
ac dec 20 10 1g
let t = -1/(1 - 1/(2*(ac13.i1*v(vout) - ac13.v1*i(vibuf)) + ac13.v1 + i(vibuf)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac buffer_sample_fc when tmag=1 fall=1
meas ac buffer_sample_phase find tph when tmag=1 fall=1
let buffer_sample_dc_db = db(tmag[0])
let buffer_sample_pm_deg = 180 + buffer_sample_phase
print buffer_sample_dc_db buffer_sample_pm_deg
set buffer_sample = "$&buffer_sample_pm_deg"

* buffer, hold
alterparam clk_level=1
alterparam ota=0
alterparam agnd=0
alterparam buffer=1
alterparam vmode=1
alterparam imode=0
reset
ac dec 20 10 1g
let v1 = v(vout)
let i1 = i(vibuf)
alterparam vmode=0
alterparam imode=1
reset
ac dec 20 10 1g
let t = -1/(1 - 1/(2*(ac15.i1*v(vout) - ac15.v1*i(vibuf)) + ac15.v1 + i(vibuf)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac buffer_hold_fc when tmag=1 fall=1
meas ac buffer_hold_phase find tph when tmag=1 fall=1
let buffer_hold_dc_db = db(tmag[0])
let buffer_hold_pm_deg = 180 + buffer_hold_phase
print buffer_hold_dc_db buffer_hold_pm_deg
set buffer_hold = "$&buffer_hold_pm_deg"

* worst of each loop's configurations
let pm = vector(4)
let pm[0] = $ota_reset
let pm[1] = $ota_integrate
let pm[2] = $ota_integrate_low
let pm[3] = $ota_integrate_high
let ota_pm_deg = vecmin(pm)
let pm = vector(2)
let pm[0] = $agnd_integrate
let pm[1] = $agnd_reset
let agnd_pm_deg = vecmin(pm)
let pm[0] = $buffer_sample
let pm[1] = $buffer_hold
let buffer_pm_deg = vecmin(pm)
print ota_pm_deg agnd_pm_deg buffer_pm_deg

* operating point of each OTA configuration, for VINT and for comparison with a transient
alterparam ota=0
alterparam vmode=0
alterparam imode=0
alterparam clk_level=1
reset
op
let ota_reset_vint_v = v(vint)
print ota_reset_vint_v v(agnd) v(xdut.xpath.agndq) v(sns) v(vout) v(x)
alterparam clk_level=0
reset
op
let ota_integrate_vint_v = v(vint)
print ota_integrate_vint_v v(agnd) v(xdut.xpath.agndq) v(sns) v(vout) v(x)
alterparam end_low=1
reset
op
let ota_integrate_low_vint_v = v(vint)
print ota_integrate_low_vint_v v(agnd) v(xdut.xpath.agndq) v(sns) v(vout) v(x)
alterparam end_low=0
alterparam end_high=1
reset
op
let ota_integrate_high_vint_v = v(vint)
print ota_integrate_high_vint_v v(agnd) v(xdut.xpath.agndq) v(sns) v(vout) v(x)
.endc
.end
