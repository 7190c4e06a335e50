* gibbous_cap: top cell of the capacitive humidity and resistive half-bridge readout
.include gc_bias.spice
.include gc_agnd.spice
.include gc_integrator.spice
.include gc_refarray.spice
.include gc_sample_hold.spice
.include gc_clockgen.spice
.include gc_sequencer.spice

* analog path: every block but the clock generator, with the phases as ports
* The noise bench drives the phases from static levels, because the state between
* the RST and RSTD falls exists only for td and no static CLK level reaches it.
.subckt gibbous_cap_path VDD VSS IREF BIAS_EN AGND_EN BRIDGE_EN BRG_HOLD CODE0 CODE1 CODE2 CODE3 CODE4
+ RST RSTB RSTD RSTDB INT INTB SHE SHEB EXC SNS BRG BTOP VOUT VOUT_FB VINT VINT_FB AGND AGND_FB X

* bias and analog ground
xbias VDD VSS IREF BIAS_EN IB_OTA IB_AGND IB_SH gc_bias
xagnd VDD VSS AGND_EN IB_AGND AGND AGND_FB AGNDQ gc_agnd

* charge path: the sensor sits between EXC and SNS, and SNS is the integrator input
* A resistive half-bridge sits from BTOP to VSS with its midpoint on BRG.
xref VDD VSS AGND CODE0 CODE1 CODE2 CODE3 CODE4 RSTD RSTDB INT INTB BRIDGE_EN BRG_HOLD
+ SNS EXC BRG BTOP gc_refarray
xint VDD VSS BIAS_EN IB_OTA AGNDQ AGND SNS RST RSTB VINT VINT_FB gc_integrator
xhold VDD VSS BIAS_EN IB_SH AGNDQ AGND VINT SHE SHEB INT INTB RST RSTB RSTD RSTDB VOUT VOUT_FB X
+ gc_sample_hold

* wires between blocks
xwvint VINT VSS cparasitic c=25f
xwagndq AGNDQ VSS cparasitic c=30f
xwvout VOUT VSS cparasitic c=30f
.ends gibbous_cap_path

* The core keeps each feedback loop open at a port pair (OUT/VINT_FB, AGND/AGND_FB,
* VOUT/VOUT_FB), so the loop bench can put a probe there. gibbous_cap joins them.
* X, the hold capacitor's buffer side, is a test port for a bench's DC path in hold.
.subckt gibbous_cap_core VDD VSS IREF CLK BIAS_EN AGND_EN HOLD BRIDGE_EN BRG_HOLD
+ CODE0 CODE1 CODE2 CODE3 CODE4 EXC SNS BRG BTOP VOUT VOUT_FB VINT VINT_FB AGND AGND_FB X
xclock VDD VSS CLK BIAS_EN HOLD RST RSTB RSTD RSTDB INT INTB SHE SHEB gc_clockgen
xpath VDD VSS IREF BIAS_EN AGND_EN BRIDGE_EN BRG_HOLD CODE0 CODE1 CODE2 CODE3 CODE4
+ RST RSTB RSTD RSTDB INT INTB SHE SHEB EXC SNS BRG BTOP VOUT VOUT_FB VINT VINT_FB AGND AGND_FB X
+ gibbous_cap_path
.ends gibbous_cap_core

* The sequencer turns the enables on with EN and holds the clock generator in reset until
* analog ground has settled. READY marks the first held sample of a whole conversion.
* MODE (high for the bridge) is taken at the wake-up and ignored while EN is high.
.subckt gibbous_cap VDD VSS IREF CLK EN MODE CODE0 CODE1 CODE2 CODE3 CODE4 EXC SNS BRG BTOP VOUT READY
xseq CLK EN MODE BIAS_EN AGND_EN HOLD READY BRIDGE_EN BRG_HOLD VDD VSS gc_sequencer
xcore VDD VSS IREF CLK BIAS_EN AGND_EN HOLD BRIDGE_EN BRG_HOLD CODE0 CODE1 CODE2 CODE3 CODE4
+ EXC SNS BRG BTOP VOUT VOUT VINT VINT AGND AGND X gibbous_cap_core
.ends gibbous_cap
