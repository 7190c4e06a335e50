Design notes
============

Failures met while bringing up the blocks, with cause and fix.

* gc_clockgen delay cell: the first cut had three inverting stages, so the delayed copy of a phase came out inverted. Four stages (two slow, two fast) fixed it.
* gc_integrator open-loop gain: the single-stage folded cascode gives 66.5 dB at mid-rail at slow_cold. At the ends of the 0.17 V to VDD - 0.20 V range it falls to 43 dB at slow_cold and 28 dB at fast_hot, because the stacked output devices have about 0.1 V each there. These figures come from the one-block schematic bench benches/blocks/gc_integrator_tb.sp. The fix is still open: gain boosting or a second stage.
* gc_integrator reset switch: with 8 um / 0.5 um switches the gate leakage of the closed dummies put 0.32 nA into INM at fast_hot. Shorter 0.35 um switches brought it to 0.13 nA, with 3.7 kohm at slow_cold.
