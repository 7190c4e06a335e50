gc_integrator one-block testbench

.include corner.spice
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
vagnd agnd 0 {vdd/2}
vhalf half 0 {vdd/2}
videal ideal 0 {vint_ideal}

* Conversion: reset 0-1u, integrate 1-2u, reset 2-3u, integrate 3-8u, lengthened so the
* same conversion gives its settled value. The 4 pF hold capacitor joins VINT at each
* integrate half holding the previous sample, as the sample-and-hold's plate does.
.param prev=8
.param vprev={vdd/2 - (3.2p - (56+prev)*unit)*vdd/2/(24*unit)}
vddt vddt 0 {vdd}
vent ent 0 {vdd}
iibt ibt 0 10u
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
vrstb rstb 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd})
* RSTD rises with RST and falls 2 ns after it, ahead of the plates
vrstd rstd 0 pwl(0 {vdd} 1.002u {vdd} 1.003u 0 2u 0 2.001u {vdd} 3.002u {vdd} 3.003u 0)
vrstdb rstdb 0 pwl(0 0 1.002u 0 1.003u {vdd} 2u {vdd} 2.001u 0 3.002u 0 3.003u {vdd})
vint_ph intph 0 pwl(0 0 1.010u 0 1.011u {vdd} 1.99u {vdd} 1.991u 0 3.010u 0 3.011u {vdd} 7.99u {vdd} 7.991u 0)
vexc exc 0 pwl(0 {vdd/2} 1.006u {vdd/2} 1.007u {vdd} 1.99u {vdd} 1.991u {vdd/2} 3.006u {vdd/2} 3.007u {vdd} 7.99u {vdd} 7.991u {vdd/2})
vplate plate 0 pwl(0 {vdd/2} 1.006u {vdd/2} 1.007u 0 1.99u 0 1.991u {vdd/2} 3.006u {vdd/2} 3.007u 0 7.99u 0 7.991u {vdd/2})
xdut vddt 0 ent ibt agndq agnd inm rst rstb vint vint gc_integrator
xdutload vint rstd rstdb agnd vddt 0 reset_load
csens inm exc 3.2p
cpar inm 0 1p
cref inm plate {cref}
crest inm half {crest}
cload vint 0 25f
vprevs prevs 0 {vprev}
chold hp agndq {4p*cap_cpara}
shold_in hp vint intph 0 swhold
shold_pre hp prevs rst 0 swhold
.model swhold sw vt={vdd/2} vh=0.05 ron=2k roff=1e12

* open-loop DC gain, INM driven from AGNDQ plus vdiff
vddo vddo 0 {vdd}
ibo ibo 0 10u
vdiff inmo agndq 0
xol vddo 0 vddo ibo agndq agnd inmo 0 vddo outo outo gc_integrator
cloado outo 0 1p

* slew current: output held by a source over the range, inputs fully imbalanced
vdds vdds 0 {vdd}
ibs ibs 0 10u
vsdiff inms agndq 0
vshold outs 0 {vdd/2}
xsl vdds 0 vdds ibs agndq agnd inms 0 vdds outs outs gc_integrator

* reset loop, Tian probe between OUT and FB, irsw measures the switch resistance
vddr vddr 0 {vdd}
ibr ibr 0 10u
xrs vddr 0 vddr ibr agndq agnd inmr vddr 0 outr fbr gc_integrator
vprobr fbr outr dc 0 ac 0
iprobr 0 outr dc 0 ac 0
irsw 0 inmr dc 0
csensr inmr half 3.2p
cparr inmr 0 1p
crefr inmr half {87*unit}
cloadr outr 0 1p
xrsload outr vddr 0 agnd vddr 0 reset_load

* reset-phase load on VINT
* Closed while RSTD is high and held on AGND while open. Every instance whose reset
* phase is on carries one: the conversion, this loop and power-down.
.param load_side=103.3u load_switch_wn=24u load_switch_wp=48u
.subckt reset_load vint rstd rstdb agnd vdd vss
xcap top vss cap_cmim w={load_side} l={load_side}
xswitchn vint rstd top vss sg13_lv_nmos w={load_switch_wn} l=0.13u
xswitchp vint rstdb top vdd sg13_lv_pmos w={load_switch_wp} l=0.13u
xrestn top rstdb agnd vss sg13_lv_nmos w=0.5u l=0.13u
xrestp top rstd agnd vdd sg13_lv_pmos w=1u l=0.13u
.ends reset_load

* integrate loop, 20 Mohm across Cf sets the DC point only, small enough that INM leakage cannot move it
vddi vddi 0 {vdd}
ibi ibi 0 10u
xin vddi 0 vddi ibi agndq agnd inmi 0 vddi outi fbi gc_integrator
vprobi fbi outi dc 0 ac 0
iprobi 0 outi dc 0 ac 0
rdc fbi inmi 20meg
csensi inmi half 3.2p
cpari inmi 0 1p
crefi inmi half {87*unit}
cloadi outi 0 1p

* switch leakage into INM, INM held at AGNDQ and FB at either end of the range
vddl vddl 0 {vdd}
ibl ibl 0 10u
vinml inml agndq 0
vfbl fbl 0 {vdd-0.2}
xlk vddl 0 vddl ibl agndq agnd inml 0 vddl outl fbl gc_integrator
cloadl outl 0 1p

* power-down: enable low, reset closed, AGNDQ and AGND at VSS, bias sink open
vddp vddp 0 {vdd}
xpd vddp 0 0 ibp 0 0 inmp vddp 0 outp outp gc_integrator
xpdload outp vddp 0 0 vddp 0 reset_load
ibp ibp 0 0
cparp inmp 0 8.6p
cloadp outp 0 1p

.control
set num_threads=1
set wr_singlescale

* operating point, reset state
op
let tail_margin_mv = 1000*(v(xdut.tail) - @n.xdut.xmtail.nsg13_lv_nmos[vdss])
let tail_ua = 1e6*@n.xdut.xmtail.nsg13_lv_nmos[ids]
let fold_ua = 1e6*@n.xdut.xmfold1.nsg13_lv_pmos[ids]
let cascode_p_ua = 1e6*@n.xdut.xmpc1.nsg13_lv_pmos[ids]
let cascode_n_ua = 1e6*@n.xdut.xmnc4.nsg13_lv_nmos[ids]
let ib_pin = v(ibt)
print tail_margin_mv tail_ua fold_ua cascode_p_ua cascode_n_ua ib_pin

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

* open-loop gain and cascode currents over the output range
let half_supply = v(vddo)/2
set half_supply = "$&half_supply"
save outr fbr outi fbi i(vprobr) i(vprobi) outo vddo @n.xol.xmpc1.nsg13_lv_pmos[ids] @n.xol.xmpc2.nsg13_lv_pmos[ids]
+ @n.xol.xmnc3.nsg13_lv_nmos[ids] @n.xol.xmnc4.nsg13_lv_nmos[ids]
+ @n.xol.xmfold1.nsg13_lv_pmos[vds] @n.xol.xmfold1.nsg13_lv_pmos[vdss]
+ @n.xol.xmfold2.nsg13_lv_pmos[vds] @n.xol.xmfold2.nsg13_lv_pmos[vdss]
+ @n.xol.xmpc1.nsg13_lv_pmos[vds] @n.xol.xmpc1.nsg13_lv_pmos[vdss]
+ @n.xol.xmpc2.nsg13_lv_pmos[vds] @n.xol.xmpc2.nsg13_lv_pmos[vdss]
+ @n.xol.xmnc3.nsg13_lv_nmos[vds] @n.xol.xmnc3.nsg13_lv_nmos[vdss]
+ @n.xol.xmnc4.nsg13_lv_nmos[vds] @n.xol.xmnc4.nsg13_lv_nmos[vdss]
+ @n.xol.xmn3.nsg13_lv_nmos[vds] @n.xol.xmn3.nsg13_lv_nmos[vdss]
+ @n.xol.xmn4.nsg13_lv_nmos[vds] @n.xol.xmn4.nsg13_lv_nmos[vdss]
dc vdiff -4m 4m 5u
let gain = abs(deriv(v(outo)))
let pc1 = @n.xol.xmpc1.nsg13_lv_pmos[ids]
let pc2 = @n.xol.xmpc2.nsg13_lv_pmos[ids]
let nc3 = @n.xol.xmnc3.nsg13_lv_nmos[ids]
let nc4 = @n.xol.xmnc4.nsg13_lv_nmos[ids]
let lo = 0.17
let hi = v(vddo)[0] - 0.20
let gmin = 1e9
let gsig = 1e9
let imin = 1
let k = 1
let n = length(gain)
while k < n
  if v(outo)[k] ge lo
    if v(outo)[k] le hi
      if gain[k] lt gmin
        let gmin = gain[k]
      end
      let four = vector(4)
      let four[0] = pc1[k]
      let four[1] = pc2[k]
      let four[2] = nc3[k]
      let four[3] = nc4[k]
      if vecmin(four) lt imin
        let imin = vecmin(four)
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
  let k = k + 1
end
let ota_gain_min_db = db(gmin)
let ota_gain_signal_db = db(gsig)
let cascode_min_ua = 1e6*imin
print ota_gain_min_db ota_gain_signal_db cascode_min_ua

* Gain and output stack at the ends of the 17-code read over all corners (code 0 at
* fast_hot, code 16 at ff, 100 C, 1.26 V with slow passives) and at mid-range.
* The open-loop sweep passes each level with the inputs balanced, as the closed loop holds them.
* PSP gives VDS and vdss of a PMOS as magnitudes, so one difference serves both types.
let margin_fold1 = @n.xol.xmfold1.nsg13_lv_pmos[vds] - @n.xol.xmfold1.nsg13_lv_pmos[vdss]
let margin_fold2 = @n.xol.xmfold2.nsg13_lv_pmos[vds] - @n.xol.xmfold2.nsg13_lv_pmos[vdss]
let margin_pc1 = @n.xol.xmpc1.nsg13_lv_pmos[vds] - @n.xol.xmpc1.nsg13_lv_pmos[vdss]
let margin_pc2 = @n.xol.xmpc2.nsg13_lv_pmos[vds] - @n.xol.xmpc2.nsg13_lv_pmos[vdss]
let margin_nc3 = @n.xol.xmnc3.nsg13_lv_nmos[vds] - @n.xol.xmnc3.nsg13_lv_nmos[vdss]
let margin_nc4 = @n.xol.xmnc4.nsg13_lv_nmos[vds] - @n.xol.xmnc4.nsg13_lv_nmos[vdss]
let margin_n3 = @n.xol.xmn3.nsg13_lv_nmos[vds] - @n.xol.xmn3.nsg13_lv_nmos[vdss]
let margin_n4 = @n.xol.xmn4.nsg13_lv_nmos[vds] - @n.xol.xmn4.nsg13_lv_nmos[vdss]
let level_v_low = 0.24
let level_v_mid = v(vddo)[0]/2
let level_v_high = 0.99
foreach tag low mid high
  let level = level_v_$tag
  let found = 0

  * interpolated between the two sweep points either side of the level
  let k = 1
  while k < n
    if v(outo)[k-1] gt level
      if v(outo)[k] le level
        let found = 1
        let index = k
        let weight = (v(outo)[k-1] - level)/(v(outo)[k-1] - v(outo)[k])
      end
    end
    let k = k + 1
  end
  if found eq 0
    echo "Error: the open-loop output never falls through level_v_$tag"
  else
    let ota_gain_{$tag}_db = db(gain[index-1] + weight*(gain[index] - gain[index-1]))
    print level_v_$tag ota_gain_{$tag}_db
    foreach device fold1 fold2 pc1 pc2 nc3 nc4 n3 n4
      let margin = margin_$device
      let margin_mv_{$device}_$tag = 1000*(margin[index-1] + weight*(margin[index] - margin[index-1]))
      print margin_mv_{$device}_$tag
    end
  end
end

* Slew current: the output current with the inputs 0.1 V apart, either way, at each
* output level of the range. It is the least current that the OTA can move Cf and the
* hold capacitor with.
save outs i(vshold) @n.xsl.xmtail.nsg13_lv_nmos[ids] xsl.tail
let range_top = v(vddo)[0] - 0.2
set range_top = "$&range_top"
alter vsdiff dc=0.1
dc vshold 0.17 $range_top 0.01
let sink = abs(i(vshold))
set sinkplot = $curplot
alter vsdiff dc=-0.1
dc vshold 0.17 $range_top 0.01
let source = abs(i(vshold))
let both = vector(2)
let both[0] = vecmin({$sinkplot}.sink)
let both[1] = vecmin(source)
let slew_ua = 1e6*vecmin(both)
let slew_sink_ua = 1e6*both[0]
let slew_source_ua = 1e6*both[1]
print slew_ua slew_sink_ua slew_source_ua

* tail current over the drain voltages that an imbalance of up to 0.1 V gives it
alter vshold dc=$half_supply
dc vsdiff -0.1 0.1 0.005
let itail = @n.xsl.xmtail.nsg13_lv_nmos[ids]
let tail_move_pct = 100*(vecmax(itail) - vecmin(itail))/itail[20]
let tail_drain_span_mv = 1000*(vecmax(v(xsl.tail)) - vecmin(v(xsl.tail)))
print tail_move_pct tail_drain_span_mv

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

* Conversions: code 0 after 0, 16 after 0 and 0 after 16, then code 8 for the offset.
* The settled value is the end of the lengthened integrate taken back along the leakage
* ramp of its last 2 us to the 500 kS/s sampling instant.
save vint inm xdut.mid ideal i(vddt) i(vddp) i(vagnd)
let cases = 0
foreach tag 0after0 16after0 0after16 8after8
  set to = `echo $tag | cut -da -f1`
  set from = `echo $tag | cut -dr -f2`
  alterparam prev=$from
  alterparam code=$to
  reset
  tran 1n 8u
  meas tran v_end find v(vint) at=3.989u
  meas tran v_mid find v(vint) at=5.989u
  meas tran v_long find v(vint) at=7.989u
  meas tran v_before find v(vint) at=2.999u
  meas tran v_after find v(vint) at=3.005u
  meas tran mid_low min v(xdut.mid) from=2.99u to=3.2u
  meas tran mid_rest find v(xdut.mid) at=2.99u
  meas tran agnd_charge integ i(vagnd) from=2.99u to=3.3u
  meas tran i_avg avg i(vddt) from=2u to=4u
  meas tran i_pd avg i(vddp) from=1u to=4u
  let ramp = (v_long - v_mid)/2u
  let v_settled = v_long - ramp*4u
  let error_uv_$tag = 1e6*abs(v_end - v_settled)
  let ramp_uv_per_us_$tag = ramp/1e6*1e6
  let vint_$tag = v_end
  let inject_mv_$tag = 1000*(v_after - v_before)
  let mid_dip_mv_$tag = 1000*(mid_rest - mid_low)
  let agnd_kick_fc_$tag = 1e15*agnd_charge
  let supply_ua_$tag = -1e6*i_avg
  let pd_na_$tag = abs(1e9*i_pd)
  print vint_$tag error_uv_$tag ramp_uv_per_us_$tag inject_mv_$tag
  print mid_dip_mv_$tag agnd_kick_fc_$tag supply_ua_$tag pd_na_$tag
  if $to eq 8
    let offset_mv_code8 = 1000*(v_end - v(ideal)[0])
    print offset_mv_code8
  end
end
.endc

.end
