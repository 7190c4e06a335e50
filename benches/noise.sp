* gibbous_cap noise: .noise of each frozen state, combined into one held sample in gibbous/noise.py (an estimate)
.include ../cells/gibbous_cap.spice
.param rst_on=1 rstd_on=1 int_on=0 she_on=0

.include common/frozen_stimulus.inc

.include common/code8.inc

.include common/frozen_loads.inc

* idle half-bridge on the board, capacitive mode
.include common/half_bridge.inc

xdut vdd 0 iref en en 0 0 code0 code1 code2 code3 code4 rst rstb rstd rstdb int intb she sheb
+ exc sns brg btop vout vout vint vint agnd agnd x gibbous_cap_path

.include common/frozen_charge.inc

* analog-ground error as the held output sees it at balance: AGNDQ once, AGND times (Cs + Cref)/Cf
bground ground 0 v=v(xdut.agndq) + {(3.2p + 64*cunit)/cfb}*v(agnd)

.control
.include common/frozen_runs.inc
.endc
.end
