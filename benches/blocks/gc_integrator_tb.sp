gc_integrator one-block testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include ../../cells/gc_integrator.spice

.option method=gear reltol=1e-4
.param code=8
* the reference array is cap_cmim in the macro, so it follows the cap corner, the sensor does not
.param unit={50f*cap_cpara}
.param cref={(56+code)*unit}
.param crest={(31-code)*unit}
.param vint_ideal={vdd/2 - (3.2p - cref)*vdd/2/(24*unit)}

* shared references
vag agndq 0 {vdd/2}
vhalf half 0 {vdd/2}
videal ideal 0 {vint_ideal}

* conversion: reset 0-1u, integrate 1-2u, reset 2-3u, integrate 3-8u (lengthened for the settled value)
vddt vddt 0 {vdd}
vent ent 0 {vdd}
iibt ibt 0 10u
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
vrstb rstb 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd})
vexc exc 0 pwl(0 {vdd/2} 1.006u {vdd/2} 1.007u {vdd} 1.99u {vdd} 1.991u {vdd/2} 3.006u {vdd/2} 3.007u {vdd} 7.99u {vdd} 7.991u {vdd/2})
vplate plate 0 pwl(0 {vdd/2} 1.006u {vdd/2} 1.007u 0 1.99u 0 1.991u {vdd/2} 3.006u {vdd/2} 3.007u 0 7.99u 0 7.991u {vdd/2})
xdut vddt 0 ent ibt agndq inm rst rstb vint vint gc_integrator
csens inm exc 3.2p
cpar inm 0 1p
cref inm plate {cref}
crest inm half {crest}
cload vint 0 1p

* open-loop DC gain, INM driven from AGNDQ plus vdiff
vddo vddo 0 {vdd}
ibo ibo 0 10u
vdiff inmo agndq 0
xol vddo 0 vddo ibo agndq inmo 0 vddo outo outo gc_integrator
cloado outo 0 1p

* reset loop, Tian probe between OUT and FB, irsw measures the switch resistance
vddr vddr 0 {vdd}
ibr ibr 0 10u
xrs vddr 0 vddr ibr agndq inmr vddr 0 outr fbr gc_integrator
vprobr fbr outr dc 0 ac 0
iprobr 0 outr dc 0 ac 0
irsw 0 inmr dc 0
csensr inmr half 3.2p
cparr inmr 0 1p
crefr inmr half {87*unit}
cloadr outr 0 1p

* integrate loop, 1 Gohm across Cf sets the DC point only
vddi vddi 0 {vdd}
ibi ibi 0 10u
xin vddi 0 vddi ibi agndq inmi 0 vddi outi fbi gc_integrator
vprobi fbi outi dc 0 ac 0
iprobi 0 outi dc 0 ac 0
rdc fbi inmi 1g
csensi inmi half 3.2p
cpari inmi 0 1p
crefi inmi half {87*unit}
cloadi outi 0 1p

* switch leakage into INM, INM held at AGNDQ and FB at either end of the range
vddl vddl 0 {vdd}
ibl ibl 0 10u
vinml inml agndq 0
vfbl fbl 0 {vdd-0.2}
xlk vddl 0 vddl ibl agndq inml 0 vddl outl fbl gc_integrator
cloadl outl 0 1p

* power-down: enable low, reset closed, AGNDQ at VSS, bias sink open
vddp vddp 0 {vdd}
xpd vddp 0 0 ibp 0 inmp vddp 0 outp outp gc_integrator
ibp ibp 0 0
cparp inmp 0 8.6p
cloadp outp 0 1p

.control
set num_threads=1
set wr_singlescale
save vint inm agndq ideal outo ibt inmr fbr outr fbi outi vddo xdut.tail i(vddt) i(vddp) i(vinml) i(vprobr) i(vprobi)

* operating point
op
let tail_margin_mv = 1000*(v(xdut.tail) - @n.xdut.xmtail.nsg13_lv_nmos[vdss])
print tail_margin_mv
let ib_pin = v(ibt)
print ib_pin

* switch resistance at mid-rail
let vd0 = v(inmr) - v(fbr)
set vd0 = "$&vd0"
alter irsw dc=1u
op
let reset_ron_kohm = (v(inmr) - v(fbr) - $vd0)/1u/1k
print reset_ron_kohm
alter irsw dc=0

* leakage into INM with the switch open
op
let leak1 = abs(i(vinml))
set leak1 = "$&leak1"
alter vfbl dc=0.17
op
let leak2 = abs(i(vinml))
let leak_inm_na = 1e9*($leak1 + leak2 + abs($leak1 - leak2))/2
print leak_inm_na

* open-loop gain over the output range
dc vdiff -4m 4m 5u
let gain = abs(deriv(v(outo)))
let lo = 0.17
let hi = v(vddo)[0] - 0.20
let gmin = 1e9
let gsig = 1e9
let gmid = 0
let k = 1
let n = length(gain)
while k < n
  if v(outo)[k] ge lo
    if v(outo)[k] le hi
      if gain[k] lt gmin
        let gmin = gain[k]
      end
    end
  end
  if v(outo)[k] ge 0.21
    if v(outo)[k] le 0.90
      if gain[k] lt gsig
        let gsig = gain[k]
      end
    end
  end
  if v(outo)[k-1] gt v(vddo)[0]/2
    if v(outo)[k] le v(vddo)[0]/2
      let gmid = gain[k]
    end
  end
  let k = k + 1
end
let ota_gain_min_db = db(gmin)
let ota_gain_mid_db = db(gmid)
let ota_gain_signal_db = db(gsig)
print ota_gain_min_db ota_gain_signal_db ota_gain_mid_db

* loop gain, voltage then current injection
alter vprobr acmag=1
alter vprobi acmag=1
ac dec 20 1k 1g
let tvr = -v(outr)/v(fbr)
let tvi = -v(outi)/v(fbi)
set voltplot = $curplot
alter vprobr acmag=0
alter vprobi acmag=0
alter iprobr acmag=1
alter iprobi acmag=1
ac dec 20 1k 1g
let tir = -(1 + i(vprobr))/i(vprobr)
let tr = ({$voltplot}.tvr*tir - 1)/({$voltplot}.tvr + tir + 2)
let tii = -(1 + i(vprobi))/i(vprobi)
let ti = ({$voltplot}.tvi*tii - 1)/({$voltplot}.tvi + tii + 2)
let tr_mag = mag(tr)
let ti_mag = mag(ti)
let tr_ph = 180/pi*cph(tr)
let ti_ph = 180/pi*cph(ti)
meas ac reset_ugf when tr_mag=1 fall=1
meas ac reset_ph find tr_ph at=reset_ugf
meas ac int_ugf when ti_mag=1 fall=1
meas ac int_ph find ti_ph at=int_ugf
let reset_pm_deg = 180 + reset_ph
let int_pm_deg = 180 + int_ph
let reset_ugf_mhz = reset_ugf/1e6
let int_ugf_mhz = int_ugf/1e6
print reset_pm_deg int_pm_deg reset_ugf_mhz int_ugf_mhz

* conversions at codes 0, 8 and 16
foreach c 0 8 16
  alterparam code=$c
  reset
  tran 1n 8u
  meas tran v_end1 find v(vint) at=1.989u
  meas tran v_end find v(vint) at=3.989u
  meas tran v_settled find v(vint) at=7.989u
  meas tran v_before find v(vint) at=2.999u
  meas tran v_after find v(vint) at=3.005u
  meas tran i_avg avg i(vddt) from=2u to=4u
  meas tran i_pd avg i(vddp) from=1u to=4u
  let vint_code$c = v_end
  let error_uv_code$c = 1e6*abs(v_end - v_settled)
  let inject_mv_code$c = 1000*(v_after - v_before)
  let repeat_mv_code$c = 1000*(v_end - v_end1)
  let supply_ua_code$c = -1e6*i_avg
  let pd_na_code$c = abs(1e9*i_pd)
  print vint_code$c error_uv_code$c inject_mv_code$c repeat_mv_code$c supply_ua_code$c pd_na_code$c
  if $c eq 8
    let offset_mv_code8 = 1000*(v_end - v(ideal)[0])
    print offset_mv_code8
  end
end
.endc

.end
