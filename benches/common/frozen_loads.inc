* sensor, ADC load and the bench's DC paths of the frozen-state noise benches

csensor exc sns 3.2p
cpar sns 0 1p
cadc vout 0 2p

* Noiseless 1 Gohm DC paths, bench parts: across Cf while the reset switch is open,
* and across Ch while the hold loop is open.
rdc vint sns 1g noisy=0
rdcx vout x 1g noisy=0
