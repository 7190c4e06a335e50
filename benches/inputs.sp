* gibbous_cap inputs: IREF pin voltage at 10 uA, and DC transfer of the first gates behind CLK, CODE, EN and MODE
.include ../cells/gibbous_cap.spice

* Each pin drives the blocks of the macro that it drives on the chip, instantiated alone with
* the other inputs at their awake levels, so every first gate has its own fan-out. A DC sweep
* from 0 to VDD gives the input level at which each gate's output crosses VDD/2 (the
* threshold) and the two levels at which its gain is unity (VIL and VIH).
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* IREF: bias block awake, 10 uA into the pin
iiref vdd iref 10u
xbias vdd 0 iref vdd ib_ota ib_agnd ib_sh gc_bias
vota vdd ib_ota 0
vagnd vdd ib_agnd 0
vsh vdd ib_sh 0

* CLK: the clock generator's gate, released (BIAS_EN high, HOLD low), and the sequencer's
* clock inverters. EN high for the CLK sweep, low for the MODE sweep.
vclk clk 0 0
ven en 0 {vdd}
vmode mode 0 0
xck vdd 0 clk vdd 0 rst rstb rstd rstdb int intb she sheb gc_clockgen
xseq clk en mode bias_en agnd_en hold ready bridge_en brg_hold vdd 0 gc_sequencer

* CODE: the reference array in integrate (RSTD low, INT high), so the bit gates pass CODE
vcode code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vrstd rstd_ref 0 0
vrstdb rstdb_ref 0 {vdd}
vint int_ref 0 {vdd}
vintb intb_ref 0 0
xref vdd 0 half code0 code1 code2 code3 code4 rstd_ref rstdb_ref int_ref intb_ref 0 0
+ top exc brg btop gc_refarray
* the array's top plate is the integrator's input, at analog ground through the OTA's reset
rtop top half 1g
rbrg brg 0 22k

.control
set wr_singlescale
op
let iref_v = v(iref)
let iref_headroom_v = v(vdd) - v(iref)
print iref_v iref_headroom_v
let supply = v(vdd)
set top = "$&supply"

* CLK: the clock generator's NOR3 (IREQ) and the sequencer's inverter ahead of MODE's flip-flop
dc vclk 0 $top 0.5m
wrdata inputs_clk.txt v(xck.ireq) v(xseq.net1)

* CODE0, every bit gated alike: the inverter to CODEB and the NAND with RSTDB
dc vcode 0 $top 0.5m
wrdata inputs_code.txt v(xref.codeb0) v(xref.aon0)

* EN with CLK low: the NOR stage of the OR2 that drives AGND_EN, and the input inverter of
* the first delay gate. Each cell is read at its first stage, because the four stages of the
* delay chain switch within one sweep step. The OR2's other input is EN through that chain,
* so the NOR stage is cut off there at the latest.
dc ven 0 $top 0.5m
wrdata inputs_en.txt v(xseq.xg5.net2) v(xseq.xagnd_delay0_stage.net1)

* MODE with EN low, so the multiplexer ahead of MODE's flip-flop passes it to its first stage
alter ven dc = 0
dc vmode 0 $top 0.5m
wrdata inputs_mode.txt v(xseq.xg4.net6)
.endc
.end
