* 3.2 pF sensor with 1 pF on SNS, the 2 pF ADC load on VOUT and a logic input on READY

csensor exc sns 3.2p
cpar sns 0 1p
cadc vout 0 2p
cready ready 0 50f
