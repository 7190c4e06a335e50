* gc_agnd testbench: wake-up, kick, loop gain, noise and power-down

.include corner.spice
.option method=gear reltol=1e-4

.include ../../cells/gc_agnd.spice

* supplies and enable
* The DC values set the enabled, reset-phase operating point used by .ac and .noise.
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vvg vg 0 {vdd/2}
ven agnd_en 0 dc {vdd} ac 0 pulse(0 {vdd} 1u 2n 2n 14u 40u)

* bias sink, worst case: reaches 10 uA 1 us after the enable
iib ib_agnd 0 dc 10u pwl(0 0 1u 0 2u 10u 15u 10u 15.002u 0)

xdut vdd 0 agnd_en ib_agnd agnd agnd_fb agndq gc_agnd

* enabled operating point guesses
* Without them Newton fails from the starved one-shot node TMR and the follower loop, and
* the .ac and .noise operating point needs gmin stepping. With them it converges directly.
.nodeset v(xdut.tmr)={vdd} v(xdut.predb)={vdd} v(ib_agnd)={vdd-0.6}
.nodeset v(agnd)={vdd/2} v(agnd_fb)={vdd/2} v(agndq)={vdd/2}
.nodeset v(xdut.o1)={vdd-0.62} v(xdut.mir)={vdd-0.62} v(xdut.tail)=0.3 v(xdut.nbias)=0.45 v(xdut.nbf)=0.45

* loop closed through a 0 V source, which also injects the .ac loop-break signal
vinj agnd_fb agnd dc 0 ac 1

* switching load
* Reset is held until 7 us, then the clock runs at 500 kHz (RST high is reset).
vrst rst 0 dc {vdd} pulse({vdd} 0 7u 2n 2n 1u 2u)
vrstb rstb 0 dc 0 pulse(0 {vdd} 7u 2n 2n 1u 2u)
vint int 0 dc 0 pulse(0 {vdd} 7.005u 2n 2n 0.99u 2u)
vintb intb 0 dc {vdd} pulse({vdd} 0 7.005u 2n 2n 0.99u 2u)

* excitation, 3.2 pF from EXC into the virtual ground, EXC to VDD in integrate
cexc exc vg 3.2p
xmexn exc rst agnd 0 sg13_lv_nmos w=4u l=0.13u ng=1
xmexp exc rstb agnd vddl sg13_lv_pmos w=8u l=0.13u ng=2
xmexh exc intb vddl vddl sg13_lv_pmos w=8u l=0.13u ng=2

* plates, 3.6 pF from PLT into the virtual ground, PLT to VSS in integrate
cplt plt vg 3.6p
xmpln plt rst agnd 0 sg13_lv_nmos w=4u l=0.13u ng=1
xmplp plt rstb agnd vddl sg13_lv_pmos w=8u l=0.13u ng=2
xmpll plt int 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

.save v(agnd) v(agndq) v(agnd_fb) v(vdd) i(vvdd)

.control
set noaskquit

* enabled operating point, the reference for the settled values
op
let agndq_dc = v(agndq)
let agnd_dc = v(agnd)

tran 2n 20u

* settled values, before the load starts switching
meas tran qf find v(agndq) at=6.9u
meas tran af find v(agnd) at=6.9u
let half = v(vdd)[0]/2
let agndq_err_mv = (qf - half)*1e3
let agnd_err_mv = (af - half)*1e3
let agndq_drift_uv = (qf - op1.agndq_dc)*1e6
let agnd_drift_uv = (af - op1.agnd_dc)*1e6
print agndq_err_mv agnd_err_mv agndq_drift_uv agnd_drift_uv

* wake-up, last exit from a 0.3 mV band
let dq = abs(v(agndq) - qf)
let da = abs(v(agnd) - af)
meas tran tq when dq=0.3m cross=last from=1u to=6.9u
meas tran ta when da=0.3m cross=last from=1u to=6.9u
let wake_agndq_us = (tq - 1u)*1e6
let wake_agnd_us = (ta - 1u)*1e6
print wake_agndq_us wake_agnd_us

* kick at the reset edge at 12 us, residue at the end of that reset half
meas tran a0 find v(agnd) at=11.995u
meas tran amax max v(agnd) from=11.995u to=12.5u
meas tran amin min v(agnd) from=11.995u to=12.5u
meas tran aend find v(agnd) at=12.995u
let kick_agnd_mv = max(abs(amax - a0), abs(amin - a0))*1e3
let residue_agnd_mv = abs(aend - a0)*1e3
let residue_pct = 100*residue_agnd_mv/kick_agnd_mv
meas tran q0 find v(agndq) at=11.995u
meas tran qmax max v(agndq) from=11.995u to=13u
meas tran qmin min v(agndq) from=11.995u to=13u
let residue_agndq_uv = max(abs(qmax - q0), abs(qmin - q0))*1e6
print kick_agnd_mv residue_agnd_mv residue_pct residue_agndq_uv

* supply current, settled, switching and power-down
meas tran iset avg i(vvdd) from=5u to=6.9u
meas tran isw avg i(vvdd) from=11u to=15u
meas tran ipd avg i(vvdd) from=19u to=20u
let idd_settled_ua = abs(iset)*1e6
let idd_switching_ua = abs(isw)*1e6
let idd_powerdown_na = abs(ipd)*1e9
print idd_settled_ua idd_switching_ua idd_powerdown_na

* loop gain, broken at AGND_FB, loads in the reset phase
ac dec 40 10 1g
let loop = -v(agnd)/v(agnd_fb)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=10
meas ac ugf_hz when loop_db=0
meas ac ph_ugf find loop_ph when loop_db=0
let agnd_pm_deg = 180 + ph_ugf
print loop_dc_db ugf_hz agnd_pm_deg

* noise, 1 Hz to 1 GHz
* The .save list would leave the noise plots empty, so it is dropped here.
delete all
noise v(agndq) ven dec 20 1 1g
setplot noise2
let noise_agndq_uv = onoise_total*1e6
print noise_agndq_uv

* AGND, with each device's integrated part kept
* The OSDI device totals read wrong, so the divider resistors are shown by their body thermal part.
noise v(agnd) ven dec 20 1 1g 1
setplot noise4
let noise_agnd_uv = onoise_total*1e6
let rdivt_uv = "onoise_total_n.xdut.xrdivt.nr1_body thermal noise"*1e6
let rdivb_uv = "onoise_total_n.xdut.xrdivb.nr1_body thermal noise"*1e6
let rflt_uv = "onoise_total_n.xdut.xrflt.nr1_body thermal noise"*1e6
print noise_agnd_uv rdivt_uv rdivb_uv rflt_uv

* power-down leakage, DC
alter ven dc = 0
alter iib dc = 0
op
let idd_powerdown_dc_na = abs(i(vvdd))*1e9
let agnd_powerdown_uv = v(agnd)*1e6
let agndq_powerdown_uv = v(agndq)*1e6
print idd_powerdown_dc_na agnd_powerdown_uv agndq_powerdown_uv
.endc

.end
