* gibbous_cap supply rejection at balance: held samples at code 8 across a +20 mV VDD step and back
.include ../cells/gibbous_cap.spice
.param step=20m

* Supplies and bias. VDD comes up from 0 V in 1 ns, so the operating point is the unpowered
* macro. The macro's VDD pin steps up by {step} at the conversion boundary at 10 us and back
* at 14 us, each a 100 ns ramp. The bench's own rail (IREF source, CLK, EN and CODE levels)
* stays put, so only the macro's supply moves.
vdd vdd 0 pwl(0 0 1n {vdd} 10u {vdd} 10.1u {vdd+step} 14u {vdd+step} 14.1u {vdd})
vbench vbench 0 pwl(0 0 1n {vdd})
.include common/iref.inc
cbench irefm 0 1p

.include common/clock.inc
* EN rises 20 ns in, once VDD is up with the sequencer in reset
.include common/enable.inc

* code 8, balance for the 3.2 pF sensor
vhigh high 0 pwl(0 0 1n {vdd})
rc3 high code3 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc4 code4 0 1k

.include common/sensor.inc
.include common/idle_bridge.inc

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap

.tran 5n 17u
.save v(vout) v(ready) v(vdd) v(xdut.agnd)

.control
* Three held samples, each read 20 ns before the CLK fall that ends its hold: the conversion
* from 6 us (VDD nominal), from 10 us (VDD stepped up) and from 14 us (VDD back). The holds
* at 10 us and 14 us straddle a ramp and are skipped. A file holds the time, VOUT, VDD, READY
* and analog ground of each sample.
* At balance the held output sits at AGND, which should follow VDD/2, so gibbous.psrr takes
* the held output's change per volt of VDD (ideally 0.5) and quotes its error from 0.5 as a
* rejection in dB (40 dB is an error of 0.01 V/V).
run
let record = vector(15)
let k = 0
foreach t 8.98e-6 12.98e-6 16.98e-6
  meas tran sample find v(vout) at=$t
  meas tran supply find v(vdd) at=$t
  meas tran level find v(ready) at=$t
  meas tran ground find v(xdut.agnd) at=$t
  let record[5 * k] = $t
  let record[5 * k + 1] = sample
  let record[5 * k + 2] = supply
  let record[5 * k + 3] = level
  let record[5 * k + 4] = ground
  let k = k + 1
end
setplot new
let data = tran1.record
wrdata psrr_samples.txt data
.endc
.end
