* gibbous-cap model: gc_integrator Cf, INM load and open-loop gain
.include ${header}
.include ${netlist}

vdd vdd 0 ${vdd}
vagndq agndq 0 ${agndq}

* The open-loop input is tens of microvolts, far below the benches' reltol=1e-4 of a node.
.options reltol=1e-7 vntol=1e-10

* Cf from FB into INM, reset switch open
iibc ibc 0 10u
vinmc inmc 0 dc ${agndq} ac 0
vfbc fbc 0 dc ${agndq} ac 0
xcf vdd 0 vdd ibc agndq agndq inmc 0 vdd outc fbc gc_integrator

* open loop, OUT led back to INM through a level shift, so OUT sits near the level asked for
iibo ibo 0 10u
vshift inmo outo 0
xol vdd 0 vdd ibo agndq agndq inmo 0 vdd outo outo gc_integrator

.control
set num_threads=1
alter vfbc acmag=1
ac lin 1 ${probe_hz} ${probe_hz}
let cf_current = imag(i(vinmc))
let cf = abs(cf_current) / (2 * pi * ${probe_hz})
print cf_current
alter vfbc acmag=0
alter vinmc acmag=1
ac lin 1 ${probe_hz} ${probe_hz}
let inm_current = imag(i(vinmc))
print inm_current

* auto-zero, then the outputs of codes 0 and 16 with the 3.2 pF sensor
op
let diff_autozero = v(inmo) - v(agndq)
print diff_autozero
foreach c 0 16
  if $c eq 0
    let shift = ${charge0} / ac1.cf
  else
    let shift = ${charge16} / ac1.cf
  end
  alter vshift dc=$&shift
  op
  let out$c = v(outo)
  let diff$c = v(inmo) - v(agndq)
  print out$c diff$c
end
.endc
.end
