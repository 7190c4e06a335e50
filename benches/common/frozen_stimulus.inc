* supplies, bias, AC inputs and static phases of the frozen-state noise benches

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
biref vbench irefm i=10u*tanh((v(vbench)-v(irefm))/0.05)
viref irefm iref 0
ven en 0 {vdd}

* reference input for the noise runs, which only need a source with an AC value
vref ref 0 dc 0 ac 1
rref ref 0 1k noisy=0

* charge probe into SNS, given an AC value only for the charge-gain run
iprobe 0 sns dc 0 ac 0

* static phases
vrst rst 0 {rst_on*vdd}
vrstb rstb 0 {(1-rst_on)*vdd}
vrstd rstd 0 {rstd_on*vdd}
vrstdb rstdb 0 {(1-rstd_on)*vdd}
vint int 0 {int_on*vdd}
vintb intb 0 {(1-int_on)*vdd}
vshe she 0 {she_on*vdd}
vsheb sheb 0 {(1-she_on)*vdd}
