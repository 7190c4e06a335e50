* 10 uA into IREF from the bench rail VBENCH

biref vbench irefm i=10u*tanh((v(vbench)-v(irefm))/0.05)
viref irefm iref 0

* IREF floats in power-down, because gc_bias opens its entry switch. The 1 Gohm path holds it
* at the source's rail.
rbench vbench irefm 1g
