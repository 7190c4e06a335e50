* gibbous_cap: top cell of the capacitive humidity readout
.include gc_bias.spice
.include gc_agnd.spice
.include gc_integrator.spice
.include gc_refarray.spice
.include gc_sample_hold.spice
.include gc_clockgen.spice

* The core keeps each feedback loop open at a port pair (OUT/VINT_FB, AGND/AGND_FB,
* VOUT/VOUT_FB), so the loop bench can put a probe there. gibbous_cap joins them.
.subckt gibbous_cap_core VDD VSS IREF CLK BIAS_EN AGND_EN HOLD CODE0 CODE1 CODE2 CODE3 CODE4
+ EXC SNS VOUT VOUT_FB VINT VINT_FB AGND AGND_FB

* bias and analog ground
xbias VDD VSS IREF BIAS_EN IB_OTA IB_AGND IB_SH gc_bias
xagnd VDD VSS AGND_EN IB_AGND AGND AGND_FB AGNDQ gc_agnd

* phases
xclock VDD VSS CLK BIAS_EN HOLD RST RSTB RSTD RSTDB INT INTB SHE SHEB gc_clockgen

* charge path: the sensor sits between EXC and SNS, and SNS is the integrator input
xref VDD VSS AGND CODE0 CODE1 CODE2 CODE3 CODE4 RSTD RSTDB INT INTB SNS EXC gc_refarray
xint VDD VSS BIAS_EN IB_OTA AGNDQ SNS RST RSTB VINT VINT_FB gc_integrator
xhold VDD VSS BIAS_EN IB_SH AGNDQ VINT SHE SHEB INT INTB RST RSTB VOUT VOUT_FB gc_sample_hold

* wires between blocks
xwvint VINT VSS cparasitic c=25f
xwagndq AGNDQ VSS cparasitic c=30f
xwvout VOUT VSS cparasitic c=30f
.ends gibbous_cap_core

* EN drives both enables until the wake-up sequencer is in place, and HOLD stays low
.subckt gibbous_cap VDD VSS IREF CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 EXC SNS VOUT
xcore VDD VSS IREF CLK EN EN VSS CODE0 CODE1 CODE2 CODE3 CODE4 EXC SNS VOUT VOUT VINT VINT AGND AGND
+ gibbous_cap_core
.ends gibbous_cap
