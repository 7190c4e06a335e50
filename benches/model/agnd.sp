* gibbous-cap model: gc_agnd and gc_bias operating point
.include ${header}
.include ${netlist}

vdd vdd 0 ${vdd}
ven en 0 ${vdd}
vbench vbench 0 ${vdd}
biref vbench irefm i=10u*tanh((v(vbench)-v(irefm))/0.05)
viref irefm iref 0
xbias vdd 0 iref en ib_ota ib_agnd ib_sh gc_bias
xagnd vdd 0 en ib_agnd agnd agnd agndq gc_agnd

* stand-ins for the OTA and buffer bias diodes
rota vdd ib_ota 60k
rsh vdd ib_sh 60k

* The starved one-shot and the follower loop need these guesses to converge directly.
.nodeset v(xagnd.tmr)=${vdd} v(xagnd.predb)=${vdd} v(ib_agnd)=${bias_guess}
.nodeset v(agnd)=${half_vdd} v(agndq)=${half_vdd}
.nodeset v(xagnd.o1)=${mirror_guess} v(xagnd.mir)=${mirror_guess} v(xagnd.tail)=0.3
.nodeset v(xagnd.nbias)=0.45 v(xagnd.nbf)=0.45

.control
set num_threads=1
op
let agnd_v = v(agnd)
let agndq_v = v(agndq)
print agnd_v agndq_v
.endc
.end
