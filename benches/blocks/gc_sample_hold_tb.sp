* gc_sample_hold one-block testbench

.include corner.spice

.include ../../cells/gc_sample_hold.spice

* phase levels: 1 clocked, or static (she, int, rst as fractions of VDD)
.param clocked=1 kshe=1 kint=1 krst=0 ken=1 kag=0.5 acv=0 aci=0 vshift=0
.param agnd={vdd/2}

* supplies and references
vdd VDD 0 {vdd}
vss VSS 0 0
ven BIAS_EN 0 {vdd*ken}
vag AGNDQ 0 {vdd*kag}
iib IB_SH 0 {10u*ken}

* integrator stand-in: ramps to 0.21 V, VDD/2 and 0.90 V in three sampling halves
vsrc VS 0 PWL(0 {agnd} 50n {agnd} 500n 0.21 1100n 0.21 1200n {agnd}
+ 2050n {agnd} 2500n {agnd} 3100n {agnd}
+ 4050n {agnd} 4500n 0.90 7000n 0.90)
rsrc VS VIN 2k

* phases, 500 kHz, 1 ns edges, 5 ns gaps; sampling until SHE falls at 1000 ns
vshe SHE 0 PULSE({vdd*kshe} {vdd*kshe*(1-clocked)} 1000n 1n 1n 1004n 2u)
vsheb SHEB 0 PULSE({vdd*(1-kshe)} {vdd*(1-kshe*(1-clocked))} 1000n 1n 1n 1004n 2u)
vint INT 0 PULSE({vdd*kint} {vdd*kint*(1-clocked)} 1005n 1n 1n 999n 2u)
vintb INTB 0 PULSE({vdd*(1-kint)} {vdd*(1-kint*(1-clocked))} 1005n 1n 1n 999n 2u)
vrst RST 0 PULSE({vdd*krst} {vdd*(krst+clocked*(1-krst))} 1010n 1n 1n 989n 2u)
vrstb RSTB 0 PULSE({vdd*(1-krst)} {vdd*(1-krst-clocked*(1-krst))} 1010n 1n 1n 989n 2u)
* RSTD rises with RST and falls 5 ns after it
vrstd RSTD 0 PULSE({vdd*krst} {vdd*(krst+clocked*(1-krst))} 1010n 1n 1n 994n 2u)
vrstdb RSTDB 0 PULSE({vdd*(1-krst)} {vdd*(1-krst-clocked*(1-krst))} 1010n 1n 1n 994n 2u)

xdut VDD VSS BIAS_EN IB_SH AGNDQ AGNDQ VIN SHE SHEB INT INTB RST RSTB RSTD RSTDB VOUT VOUT_FB X
+ gc_sample_hold

* ADC load and the Tian probe that joins VOUT to VOUT_FB
cload VOUT 0 2p
vinj VOUT_FB VOUT dc {vshift} ac {acv}
iinj 0 VOUT dc 0 ac {aci}

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vout) v(vin) v(x) v(ib_sh) i(vdd)

* three conversions
tran 1n 6u
meas tran vs1 find v(vin) at=1000n
meas tran vs2 find v(vin) at=3000n
meas tran vs3 find v(vin) at=5000n
meas tran vo1 find v(vout) at=1911n
meas tran vo2 find v(vout) at=3911n
meas tran vo3 find v(vout) at=5911n
meas tran vend2 find v(vout) at=3990n
meas tran xbefore find v(x) at=2999n
meas tran xafter find v(x) at=3004n
meas tran va1 find v(vout) at=1500n
meas tran vb1 find v(vout) at=1990n
meas tran va3 find v(vout) at=5500n
meas tran vb3 find v(vout) at=5990n
meas tran iavg avg i(vdd) from=4u to=6u
meas tran ib_sh_v find v(ib_sh) at=5.9u
let err_low_mv = (vo1-vs1)*1e3
let err_mid_mv = (vo2-vs2)*1e3
let err_high_mv = (vo3-vs3)*1e3
let pedestal_mv = (vend2-vs2)*1e3
let x_step_mv = (xafter-xbefore)*1e3
* The hold drift after settling is the leakage into X over Ch.
let leak_low_na = abs(vb1-va1)/490e-9*1e-12*1e9
let leak_high_na = abs(vb3-va3)/490e-9*1e-12*1e9
let supply_ua = -iavg*1e6
echo err_low_mv = $&err_low_mv
echo err_mid_mv = $&err_mid_mv
echo err_high_mv = $&err_high_mv
echo pedestal_mv = $&pedestal_mv
echo x_step_mv = $&x_step_mv
echo leak_low_na = $&leak_low_na
echo leak_high_na = $&leak_high_na
echo supply_ua = $&supply_ua
echo ib_sh_v = $&ib_sh_v

* loop gain by Tian's two injections, sampling configuration
* The voltage-injection plots are ac1 and ac5.
save all
alterparam clocked=0
alterparam kshe=1
alterparam kint=1
alterparam krst=0
alterparam acv=1
alterparam aci=0
reset
ac dec 20 10 1g
let tv = -v(vout)/v(vout_fb)
alterparam acv=0
alterparam aci=1
reset
ac dec 20 10 1g
let ti = -(1+i(vinj))/i(vinj)
let tl = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
meas ac ugf when tl_db=0
meas ac ph_ugf find tl_deg at=ugf
meas ac dc_db find tl_db at=10
let pm = ph_ugf+180
let ugf_mhz = ugf/1e6
echo pm_samp_deg = $&pm
echo ugf_samp_mhz = $&ugf_mhz
echo loop_dc_samp_db = $&dc_db

* open-loop DC gain at the ends of the output range, sampling configuration
* A DC offset in the probe puts VOUT at AGNDQ - vshift.
alterparam acv=1
alterparam aci=0
alterparam vshift={vdd/2-0.17}
reset
ac dec 1 10 100
let gain_db = db(v(vout)/v(vout_fb))
meas ac gain_low_db find gain_db at=10
echo gain_at_0v17_db = $&gain_low_db
alterparam vshift={vdd/2-(vdd-0.2)}
reset
ac dec 1 10 100
let gain_db = db(v(vout)/v(vout_fb))
meas ac gain_high_db find gain_db at=10
echo gain_at_vdd_minus_0v2_db = $&gain_high_db
alterparam vshift=0

* loop gain, hold configuration
* The hold loop has no DC path to X, so SHE and SHEB both sit at VDD/2 here.
* The switches then conduct in the gigaohm range, which sets the DC point of X
* and is far above the impedance of Ch near the crossover.
alterparam kshe=0.5
alterparam kint=0
alterparam krst=1
alterparam acv=1
alterparam aci=0
reset
ac dec 20 10 1g
let tv = -v(vout)/v(vout_fb)
alterparam acv=0
alterparam aci=1
reset
ac dec 20 10 1g
let ti = -(1+i(vinj))/i(vinj)
let tl = (ac5.tv*ti-1)/(ac5.tv+ti+2)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
meas ac ugf when tl_db=0
meas ac ph_ugf find tl_deg at=ugf
let pm = ph_ugf+180
let ugf_mhz = ugf/1e6
echo pm_hold_deg = $&pm
echo ugf_hold_mhz = $&ugf_mhz

* power-down: clock generator resting in reset, AGNDQ at VSS
alterparam kshe=0
alterparam ken=0
alterparam kag=0
alterparam acv=0
alterparam aci=0
reset
save v(vout) i(vdd)
tran 10n 4u
meas tran ipd avg i(vdd) from=3u to=4u
meas tran vout_pd find v(vout) at=4u
let pd_na = abs(ipd)*1e9
let vout_pd_mv = vout_pd*1e3
echo powerdown_na = $&pd_na
echo vout_pd_mv = $&vout_pd_mv
.endc

.end
