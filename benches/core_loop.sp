* gc_integrator core loop: Tian probe between OUT and FB, in reset (RST high) and integrate (RST low), OUT at its reset level and at both ends of its range
.include ../cells/gc_integrator.spice
.param rst_level=1 vmode=0 imode=0 end_low=0 end_high=0
.param vint_low=0.21 vint_high={vdd-0.25}

* supplies and bias
vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
vagndq agndq 0 {vdd/2}
vagnd agnd 0 {vdd/2}
iib ib_ota 0 10u

* phases
vrst rst 0 {rst_level*vdd}
vrstb rstb 0 {(1-rst_level)*vdd}
vexc exc 0 {vdd - rst_level*vdd/2}
vplate plate 0 {rst_level*vdd/2}

* sensor, its parasitic, and the whole reference array (56 fixed and 31 binary units)
csensor exc inm 3.2p
cpar inm 0 1p
xfixed inm plate cap_cmim w=5.72u l=5.72u m=56
xbinary inm agnd cap_cmim w=5.72u l=5.72u m=31

* hold input: the 4 pF hold capacitor through its input switch, closed in integrate only
vint int 0 {(1-rst_level)*vdd}
vintb intb 0 {rst_level*vdd}
xholdn hp int out 0 sg13_lv_nmos w=2u l=0.5u
xholdp hp intb out vdd sg13_lv_pmos w=4u l=0.5u
xhold hp agndq cap_cmim w=51.6u l=51.6u
rhold hp agndq 1g noisy=0

* reset-phase load of gc_sample_hold, closed in reset only
xloadn ld rst out 0 sg13_lv_nmos w=24u l=0.13u
xloadp ld rstb out vdd sg13_lv_pmos w=48u l=0.13u
xload1 ld 0 cap_cmim w=73u l=73u
xload2 ld 0 cap_cmim w=73u l=73u
xrestn ld rstb agnd 0 sg13_lv_nmos w=0.5u l=0.13u
xrestp ld rst agnd vdd sg13_lv_pmos w=1u l=0.13u

* Probe: the 0 V source closes OUT to FB at DC.
vprobe out fb dc 0 ac {vmode}
iprobe 0 out dc 0 ac {imode}

* Bench DC path. With the reset switch open, 20 Mohm and a DC source from FB to INM set OUT
* about vdc above the OTA's input level, at the reset level or at either end of the range.
* At 0.25 nA of INM leakage the resistor moves OUT by 5 mV, and across Cf it shifts the phase
* at a 1 MHz crossover by under 0.5 degrees.
rdc fb fb_dc 20meg noisy=0
vdc fb_dc inm dc {end_low*(vint_low-vdd/2) + end_high*(vint_high-vdd/2)}

* start the operating point near the level that the source sets
.param vint_guess={vdd/2 + end_low*(vint_low-vdd/2) + end_high*(vint_high-vdd/2)}
.nodeset v(out)={vint_guess} v(fb)={vint_guess} v(fb_dc)={vint_guess}

xdut vdd 0 bias_en ib_ota agndq agnd inm rst rstb out fb gc_integrator

.control
* Tian: T = -1/(1 - 1/(2 (I1 V2 - V1 I2) + V1 + I2)), run 1 voltage injection, run 2 current injection.
* The phase margin is 180 degrees plus the phase of T where |T| falls through 1.

* reset
alterparam rst_level=1
alterparam end_low=0
alterparam end_high=0
alterparam vmode=1
alterparam imode=0
reset
ac dec 20 10 1g
let v1 = v(out)
let i1 = i(vprobe)
alterparam vmode=0
alterparam imode=1
reset
ac dec 20 10 1g
let t = -1/(1 - 1/(2*(ac1.i1*v(out) - ac1.v1*i(vprobe)) + ac1.v1 + i(vprobe)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac reset_fc when tmag=1 fall=1
meas ac reset_phase find tph when tmag=1 fall=1
let reset_dc_db = db(tmag[0])
let pm_reset_deg = 180 + reset_phase
print reset_dc_db pm_reset_deg
set pm_reset = "$&pm_reset_deg"

* integrate at the reset level
alterparam rst_level=0
alterparam end_low=0
alterparam end_high=0
alterparam vmode=1
alterparam imode=0
reset
ac dec 20 10 1g
let v1 = v(out)
let i1 = i(vprobe)
alterparam vmode=0
alterparam imode=1
reset
ac dec 20 10 1g
let t = -1/(1 - 1/(2*(ac3.i1*v(out) - ac3.v1*i(vprobe)) + ac3.v1 + i(vprobe)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac integrate_fc when tmag=1 fall=1
meas ac integrate_phase find tph when tmag=1 fall=1
let integrate_dc_db = db(tmag[0])
let pm_integrate_deg = 180 + integrate_phase
print integrate_dc_db pm_integrate_deg
set pm_integrate = "$&pm_integrate_deg"

* integrate at the bottom of the range
alterparam rst_level=0
alterparam end_low=1
alterparam end_high=0
alterparam vmode=1
alterparam imode=0
reset
ac dec 20 10 1g
let v1 = v(out)
let i1 = i(vprobe)
alterparam vmode=0
alterparam imode=1
reset
ac dec 20 10 1g
let t = -1/(1 - 1/(2*(ac5.i1*v(out) - ac5.v1*i(vprobe)) + ac5.v1 + i(vprobe)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac integrate_low_fc when tmag=1 fall=1
meas ac integrate_low_phase find tph when tmag=1 fall=1
let integrate_low_dc_db = db(tmag[0])
let pm_integrate_low_deg = 180 + integrate_low_phase
print integrate_low_dc_db pm_integrate_low_deg
set pm_integrate_low = "$&pm_integrate_low_deg"

* integrate at the top of the range
alterparam rst_level=0
alterparam end_low=0
alterparam end_high=1
alterparam vmode=1
alterparam imode=0
reset
ac dec 20 10 1g
let v1 = v(out)
let i1 = i(vprobe)
alterparam vmode=0
alterparam imode=1
reset
ac dec 20 10 1g
let t = -1/(1 - 1/(2*(ac7.i1*v(out) - ac7.v1*i(vprobe)) + ac7.v1 + i(vprobe)))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac integrate_high_fc when tmag=1 fall=1
meas ac integrate_high_phase find tph when tmag=1 fall=1
let integrate_high_dc_db = db(tmag[0])
let pm_integrate_high_deg = 180 + integrate_high_phase
print integrate_high_dc_db pm_integrate_high_deg
set pm_integrate_high = "$&pm_integrate_high_deg"

* worst of the four
let pm = vector(4)
let pm[0] = $pm_reset
let pm[1] = $pm_integrate
let pm[2] = $pm_integrate_low
let pm[3] = $pm_integrate_high
let pm_deg = vecmin(pm)
print pm_deg

* OUT at the operating point of each configuration
alterparam vmode=0
alterparam imode=0
alterparam rst_level=1
alterparam end_low=0
alterparam end_high=0
reset
op
let vint_reset_v = v(out)
print vint_reset_v v(inm) v(agndq)
alterparam rst_level=0
alterparam end_low=0
alterparam end_high=0
reset
op
let vint_integrate_v = v(out)
print vint_integrate_v v(inm) v(agndq)
alterparam rst_level=0
alterparam end_low=1
alterparam end_high=0
reset
op
let vint_integrate_low_v = v(out)
print vint_integrate_low_v v(inm) v(agndq)
alterparam rst_level=0
alterparam end_low=0
alterparam end_high=1
reset
op
let vint_integrate_high_v = v(out)
print vint_integrate_high_v v(inm) v(agndq)
.endc
.end
