Design notes
============

Failures met while bringing up the blocks, with cause and fix.

* gc_clockgen delay cell: the first cut had three inverting stages, so the delayed copy of a phase came out inverted. Four stages (two slow, two fast) fixed it.
* gc_integrator open-loop gain: the single-stage folded cascode gives 66.5 dB at mid-rail at slow_cold. At the ends of the 0.17 V to VDD - 0.20 V range it falls to 43 dB at slow_cold and 28 dB at fast_hot, because the stacked output devices have about 0.1 V each there. These figures come from the one-block schematic bench benches/blocks/gc_integrator_tb.sp. The fix is still open: gain boosting or a second stage.
* gc_integrator reset switch: with 8 um / 0.5 um switches the gate leakage of the closed dummies put 0.32 nA into INM at fast_hot. Shorter 0.35 um switches brought it to 0.13 nA, with 3.7 kohm at slow_cold.
* gc_agnd noise: the follower, not the divider, sets the noise on AGND (53 to 69 uV rms, mostly between 1 and 10 MHz, one-block schematic bench). At VOUT that is about 0.3 mV against 0.15 mV for all of analog ground. The fix is still open: more first-stage gm, or a lower loop bandwidth, which the kick recovery has room for.
* gc_agnd precharge: switching the precharge divider at its ends alone kicked AGNDQ by about 2 mV at release, through the skew between the two end switches. One transmission gate at the mid node, opening about 1 ns before the end switches, removed the kick. With its far side resting on VSS that gate leaked 1.3 mV into AGNDQ at fast_hot, so it now rests on AGND.
* gc_agnd power-down leakage: the wide divider switches leaked 820 nA at fast_hot. Lengthening the PMOS switches to 0.3 um brought it to 218 nA.
* gc_sample_hold gain: without cascodes on the input pair the buffer reached only 63 to 70 dB, because the NMOS gm/gds is about 30 even at 4 um. NMOS cascodes biased from the tail node fixed it. At fast_hot it still has 61 dB at VOUT = 0.17 V.
* gc_sample_hold hold-loop probe: in hold the X node has no DC path, so the loop's operating point is undefined in an .ac run. The one-block bench sets SHE and SHEB to VDD/2 for that run only, so the T-switch conducts in the gigaohm range.
* Bench IREF source: the first bench current source limited its compliance with max(), whose kink stopped one of the 30 offset mismatch samples with 'timestep too small' at the source node. A plain tanh of the headroom is smooth, and the 30 samples then ran.
* Benches that started with EN high at t = 0 made ngspice find an operating point with every block awake, which failed at slow_cold. Every bench that begins awake now raises EN over 2 ns from a power-down operating point instead.
* Noise (open): the noise bench estimates 1.45 fF rms at tt against 1 fF. The reset-phase term dominates: 93 uV rms of SNS against AGND (integrated from 100 kHz) is frozen when RST opens and reaches VOUT multiplied by Cin/Cf, about 7.1. Measuring SNS against ground instead gave 86 uV, so the OTA in its reset loop sets this term and AGND does not. The next step is lower OTA input noise (more input-pair gm, quieter fold and mirror devices) or a narrower reset-loop bandwidth.
