* gibbous-cap model: gc_integrator settling with its loads
.include ${header}
.include ${netlist}

* RST falls at 1 us and the plates step 15 ns later, as INT rises in the macro. The held
* sample is taken at 2 us, one integrate half after the RST fall.
.param code=0
.param unit=${unit_ff}f fixed=${fixed_ff}f array=${array_ff}f
.param selected={fixed + code*unit}
.param previous={${previous0} + (${previous16} - ${previous0}) * code / ${step_codes}}

vdd vdd 0 ${vdd}
vagndq agndq 0 ${agndq}
vagnd agnd 0 ${agnd}
iib ib 0 10u
vrst rst 0 pwl(0 ${vdd} 1u ${vdd} 1.002u 0)
vrstb rstb 0 pwl(0 0 1u 0 1.002u ${vdd})
vexc exc 0 pwl(0 ${agnd} 1.015u ${agnd} 1.017u ${vdd})
vplate plate 0 pwl(0 ${agnd} 1.015u ${agnd} 1.017u 0)
xint vdd 0 vdd ib agndq agndq inm rst rstb vint vint gc_integrator

* sensor, pin parasitic, reference array and wire
csensor inm exc ${sensor_pf}p
cpar inm 0 ${parasitic_pf}p
cselected inm plate {selected}
crest inm agnd {array - selected}
cwire vint 0 25f

* Hold capacitor. The macro's flip-around hold brings it back from VOUT still charged, so it
* holds the previous sample until the RST fall and joins VINT as INT rises. Here that sample
* is the neighbouring code's (code 1 before code 0, code 15 before code 16), as in a sweep
* through the codes. Its buffer side stays on AGNDQ. The switches are bench parts, at about
* the on-resistance of the hold's input switch at mid-rail.
.model holdswitch sw vt=${half_vdd} vh=0 ron=${switch_ohm} roff=1e12
vprevious previous 0 {previous}
vkeep keep 0 pwl(0 ${vdd} 1u ${vdd} 1.002u 0)
vjoin join 0 pwl(0 0 1.015u 0 1.017u ${vdd})
skeep previous hold keep 0 holdswitch
sjoin hold vint join 0 holdswitch
chold hold agndq {${hold_pf}p*cap_cpara}

.control
set num_threads=1
foreach c 0 16
  alterparam code=$c
  reset
  tran 2n 4u
  meas tran start find v(vint) at=1.014u
  meas tran sample find v(vint) at=2u
  meas tran late find v(vint) at=3u
  meas tran last find v(vint) at=4u
  * INM leakage ramps VINT by up to 0.5 mV/us when hot, so the settled value at the
  * sample is taken back along the ramp from 3 and 4 us.
  let start$c = start
  let sampled$c = sample
  let settled$c = 2 * late - last
  print start$c sampled$c settled$c
end
.endc
.end
