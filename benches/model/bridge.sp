* gibbous-cap model: macro in the bridge mode at code 0 after a wake
.include ${header}
.include ${netlist}
${top_cell}
.include macro_stimulus.inc

* bridge mode from the wake, code 0
vmode modes 0 pwl(0 0 1n ${vdd})
rmode modes mode 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k
rc4 code4 0 1k

* Rs from BTOP to BRG, in kohm as a node voltage, so it can move between conversions while
* the fixed halves are off BRG. Rr is fixed.
vrs rs 0 pwl(${rs_schedule})
bsensor btop brg i=(v(btop)-v(brg))/(v(rs)*1k)
rbridge_r brg 0 ${reference_kohm}k
cbrg brg 0 ${bridge_pf}p

.include macro_loads.inc

.tran 2n ${stop_us}u
.save v(vout) v(brg)

.control
set num_threads=1
run

* each point's BRG as the fixed halves leave it, and its held sample 20 ns before the CLK fall
${measures}
.endc
.end
