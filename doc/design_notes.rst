Design notes
============

Failures met while bringing up the blocks, with cause and fix.

* gc_clockgen delay cell: the first cut had three inverting stages, so the delayed copy of a phase came out inverted. Four stages (two slow, two fast) fixed it.
* gc_integrator open-loop gain: the single-stage folded cascode gives 66.5 dB at mid-rail at slow_cold. At the ends of the 0.17 V to VDD - 0.20 V range it falls to 43 dB at slow_cold and 28 dB at fast_hot, because the stacked output devices have about 0.1 V each there. These figures come from the one-block schematic bench benches/blocks/gc_integrator_tb.sp. Three attempts to fix it failed (see OTA gain over the output range below).
* gc_integrator reset switch: with 8 um / 0.5 um switches the gate leakage of the closed dummies put 0.32 nA into INM at fast_hot. Shorter 0.35 um switches brought it to 0.13 nA, with 3.7 kohm at slow_cold.
* gc_agnd noise: the follower, not the divider, set the noise on AGND (53 to 69 uV rms, mostly between 1 and 10 MHz, one-block schematic bench). At VOUT that was about 0.3 mV against 0.15 mV for all of analog ground. Fixed as described under "Analog-ground noise" below.
* gc_agnd precharge: switching the precharge divider at its ends alone kicked AGNDQ by about 2 mV at release, through the skew between the two end switches. One transmission gate at the mid node, opening about 1 ns before the end switches, removed the kick. With its far side resting on VSS that gate leaked 1.3 mV into AGNDQ at fast_hot, so it now rests on AGND.
* gc_agnd power-down leakage: the wide divider switches leaked 820 nA at fast_hot. Lengthening the PMOS switches to 0.3 um brought it to 218 nA.
* gc_sample_hold gain: without cascodes on the input pair the buffer reached only 63 to 70 dB, because the NMOS gm/gds is about 30 even at 4 um. NMOS cascodes biased from the tail node fixed it. At fast_hot it still has 61 dB at VOUT = 0.17 V. Two attempts followed, on the one-block schematic bench at the three corners. Doubling the width of the NB diode, the tail and the sink at the same current gave 65.3 dB, short of 66 dB. The second found that the kit's model gives the 32 um output PMOS as one finger at L = 0.5 um about 0.14 V more VSG than the same device in 8 um fingers, which pushed N1 down onto the cascodes. With that device in four fingers, the sink mirrored from its own diode at three times the width (gm/ID about 17), the mirror at 12/3 um and the zero resistor at about 8.9 kohm, the buffer has 67.4 dB at 0.17 V and 68.9 dB at VDD - 0.2 V at fast_hot, at least 73 dB at tt and slow_cold, and 72 deg or more in the block bench's loops, for 3 uA more. That is the design now. In the macro (`signoff sim` at fast_hot, extracted core) the buffer loop has 82.3 deg, the noise rose from 0.862 to 0.867 fF (hold term 133 to 142 uV, mostly the larger zero resistor), settling from 842 to 862 uV and the power-down current from 1315 to 1329 nA; at slow_cold the buffer loop has 90.1 deg, and at tt the active current is 494 uA and the power-down current 84 nA.
* gc_sample_hold hold-loop probe: in hold the X node has no DC path, so the loop's operating point is undefined in an .ac run. The one-block bench sets SHE and SHEB to VDD/2 for that run only, so the T-switch conducts in the gigaohm range.
* Bench IREF source: the first bench current source limited its compliance with max(), whose kink stopped one of the 30 offset mismatch samples with 'timestep too small' at the source node. A plain tanh of the headroom is smooth, and the 30 samples then ran.
* Benches that started with EN high at t = 0 made ngspice find an operating point with every block awake, which failed at slow_cold. Every bench that begins awake now raises EN over 2 ns from a power-down operating point instead.
* Noise, first estimate: the first noise bench gave 1.45 fF rms at tt. It froze the noise of SNS against AGND at the RST fall and multiplied it by Cin/Cf, so it counted the plate switches and analog ground with the OTA's gain and cut analog ground's slow noise at 100 kHz. The estimate was rebuilt as described below.

Noise estimate
--------------

SNS is isolated from the RST fall on, because every other connection to it is a capacitor. The charge on that node therefore freezes at the RST fall, with the plates still on AGND, and the held output is that charge over Cf plus the voltages that the rails and analog ground later force on the plates. The plates' noise after the RST fall does not count, because the plates are then driven from VSS, VDD or AGND (this is the usual bottom-plate sampling argument). The noise budget froze each plate's noise at the RSTD fall instead; a .noise of that state (RST open, RSTD closed) gave 83 uV at VOUT for the plates against 59 uV for the frozen charge, so the budget's reading is the more pessimistic of the two.

benches/noise.sp drives the phases of gibbous_cap_path from static levels and computes five terms, each in volts at VOUT, from each device's integrated contribution:

.. list-table::
   :header-rows: 1

   * - term
     - state
     - output of the .noise
     - devices
     - from
   * - reset_ota
     - reset
     - charge on SNS over Cf (a noiseless B source)
     - gc_integrator
     - 100 kHz
   * - reset_switches
     - reset
     - the same charge
     - gc_refarray
     - 1 Hz
   * - ground
     - reset
     - AGNDQ plus (Cs + Cref)/Cf times AGND
     - gc_agnd, gc_bias
     - 1 Hz
   * - sample
     - integrate
     - hold capacitor, P against X
     - gc_integrator, gc_refarray, gc_sample_hold
     - 100 kHz
   * - hold
     - reset
     - VOUT
     - gc_sample_hold
     - 100 kHz

The OTA and hold-buffer terms start at 100 kHz because the auto-zero and the flip-around hold difference their slower noise. Analog ground and the switch charge are differenced by nothing, so they start at 1 Hz (the slowest sample interval is 1 s). The analog-ground term treats its noise as frozen once with the gains of a slow error, which is an approximation above the sampling rate. The method was checked on a kit rppd resistor sampling onto a 1 pF cap_cmim through a kit switch (benches/ktc.sp, row noise_method): 65.6 uV at tt against 64.4 uV of kT/C, +1.9 %, and +1.6 % and +1.7 % at slow_cold and fast_hot (`signoff sim ... ktc`, schematic).

With the old blocks and the new estimate, `signoff sim ... noise --corner tt` gave 0.85 fF (reset_ota 301, sample 253, hold 121, ground 88, reset_switches 59 uV at VOUT; gc_agnd already partly reworked). The ten largest devices at tt were the OTA fold sources xmfold1 and xmfold2 (153 and 147 uV in reset_ota, 125 and 125 uV in sample), the input pair xmin1 and xmin2 (112 and 111 uV in reset_ota, 95 and 94 uV in sample), the tail bias xmptail (69 uV), the hold buffer's zero resistor xrz (58 uV), the NMOS mirror xmn4 and xmn3 (54 and 53 uV). The OTA's excess noise, set by the fold sources in weak inversion, dominates both OTA terms. Those sources cannot move to strong inversion, because the output range leaves them about 0.115 V at slow_cold.

Noise attempts
--------------

Each attempt was run with `signoff sim signoff/gibbous_cap.toml BENCH --corner C` on the schematic (the core was not yet extracted), with the reworked gc_agnd.

1. Twice the OTA current (every OTA branch doubled in width) and 2.5 pF of cap_cmim on the OTA output: 0.77 fF at tt, 0.74 fF at slow_cold, 0.94 fF at fast_hot. The reset term barely moved (290 uV), and the OTA's reset-loop phase margin fell to 57.2 deg at tt, because the load and the doubled drains put a pole with the reset switch's resistance close to the faster crossover. Rejected.
2. As 1, with the output-side half of the reset T-switch three times wider (its injection and leakage land on the driven output, so it costs no accuracy): 60.4 deg at tt but 58.9 deg at fast_hot in the macro loop bench, and about 55 deg in the core's own bench. Rejected.
3. Twice the OTA current without the output load, and a 3 pF hold capacitor, which loads the OTA only in integrate: 0.82 fF at tt and 1.00 fF at fast_hot; the reset term rose to 503 uV at fast_hot, and the core's bench gave 54.3 deg. Rejected.
4. The OTA at its first-cut current, the wider output-side switch half from 2, and the 3 pF hold capacitor from 3: 0.771 fF at tt, 0.755 fF at slow_cold, 0.860 fF at fast_hot; OTA loop 77.3 deg at tt and 67.2 deg at fast_hot in the macro, 70.6 deg in the core's bench at tt; settling 173 uV at slow_cold. Kept. It meets the 1 fF row at every corner but not the aim of 0.8 fF on the schematic at fast_hot, where the OTA's reset term (420 uV) leaves the margin that the layout needs thin. That miss is listed in signoff/pending.
5. The input pair four times wider (160u/1u, gm/ID nearer 25): 0.698 fF at tt but 0.883 fF at fast_hot, where the larger gate capacitance on SNS raised the reset term to 440 uV; OTA reset loop 70.8 deg at tt and 68.2 deg at fast_hot, settling 138 uV at slow_cold (schematic). Rejected, because it is worse at the binding corner.

After attempt 4, `signoff sim ... noise --corner tt --schematic` gives 0.772 fF (reset_ota 304, sample 175, hold 120, ground 88, reset_switches 59 uV at VOUT), and 0.770 fF with the core extracted. The ten largest devices are now xmfold1 and xmfold2 in reset_ota (155 and 148 uV), xmin1 and xmin2 in reset_ota (113 and 112 uV), xmfold2 and xmfold1 in sample (89 and 88 uV), the tail bias xmptail (72 uV), xmin1 and xmin2 in sample (68 and 68 uV), and the hold buffer's zero resistor xrz (57 uV). With the core extracted the breakdown file lists the core's transistors finger by finger, as Magic names them, so the schematic run is the one to read for names.

OTA gain over the output range
------------------------------

Each attempt was run in a scratch copy on the one-block schematic bench benches/blocks/gc_integrator_tb.sp at tt and on copies of it set to slow_cold and fast_hot, with a block-level stand-in for the macro's reset_ota noise term (the reset state, INM charge over Cf, 100 kHz to 10 GHz), which gave 314 uV at tt and 417 uV at fast_hot on the cell of that time against 304 and 420 uV in the macro. Neither those benches nor the attempts' cells are kept. Gains below are the worst over 0.17 V to VDD - 0.2 V at tt, slow_cold and fast_hot. The cell of that time had 37.7, 43.3 and 28.4 dB, reset-loop margins of 70.9, 72.9 and 64.8 deg, and about 80 uA; the cell as built since the output-branch work below has 36.5, 41.2 and 30.8 dB at the range ends.

1. Resizing and re-biasing: the fold sources biased from a cascoded replica at their own drain voltage, the tail at L = 2 um, the folds at 200/2 um and the NMOS mirror at 40/4 um. It brought the current left in the output stack nearer its 5 uA (1.1 uA at fast_hot in the cell of that time, 9.3 uA in the cell as built), but gave 38.9, 42.1 and 31.2 dB, lost 4 dB at mid-rail, and the reset loop fell to 60.6 deg at fast_hot. With about 0.2 V for two weak-inversion devices at 100 C, no sizing of this stack reaches 66 dB. Rejected.
2. Gain-boosted cascodes: a PMOS-pair booster on the NMOS cascode and a small folded booster on the PMOS cascode, the PMOS cascode at 80/1 um, and the folds biased from a reference that copies half the tail current plus a fixed share. It gave 78.1, 82.0 and 66.3 dB with unchanged conversion errors, but the reset loop had 59.2, 58.8 and 52.7 deg, the reset noise rose by about 70 % (546 and 706 uV at tt and fast_hot, mostly the new fold reference and the NMOS booster), which would take the 1 fF noise row over its limit at fast_hot, and it added 21 transistors and 13 to 20 uA. Rejected.
3. Two stages: a five-transistor first stage, a 20 uA class-A PMOS output stage and 3 pF of Miller capacitance with a zero resistor. It gave only 50.1, 52.2 and 44.3 dB, and the reset loop had 2 to 10 deg, because the low-impedance output makes the switch resistance into the 8.5 pF on INM a separate pole. Rejected.

The fast_hot conversion error of about 0.5 mV on the block bench was the same for every version. It is INM leakage integrating over the bench's 4 us window, not gain. The gain at the range ends stays listed in signoff/pending with today's figures. A booster with slower, quieter loops is the route left open.

OTA output branch
-----------------

The first cut left almost no current in the output branch at fast_hot. Read from the fast_hot settle waveform of the extracted core: the 1 um tail carried 47.8 uA instead of 40 uA, because its diode sits at about 0.25 V of VGS while the tail's drain is at 0.44 V, and each fold source gave 25 uA, so the cascodes carried 0.9 to 1.2 uA against the 5 uA designed and the slew current (twice the fold current minus the tail current) was about 2 uA. Code 0 after code 16 fell at 0.61 V/us into the 3 pF hold capacitor and Cf, and the cut-off side's fold node collapsed from 1.05 to 0.53 V.

The budgets are at least 4 uA in each cascode and 15 uA of slew current over the whole output range, the tail current moving under 10 % with its drain voltage, the reset loop at 60 deg or more and noise within 1 fF, at every corner and crossing. benches/blocks/gc_integrator_tb.sp now prints each of them: the cascode currents over an open-loop sweep of the output from 0.17 V to VDD - 0.2 V, the output current with the inputs 0.1 V apart while a source holds the output at each level of that range (the slew current), and the tail current over the drain voltages that the same imbalance gives it. Each attempt below was run with `python3 -m gibbous.blockbench gc_integrator CORNER` (schematic) and, where named, the macro's noise bench.

1. Folds at 30 uA, cascodes and mirror at 10 uA at the same current density, and the 40 uA tail biased behind a replica of one pair half (gate on AGNDQ), so that its reference would see the tail's own drain voltage. Slew current 14.6 uA at tt and 11.9 uA at fast_hot, tail 43.0 and 47.4 uA. Two faults: the PMOS source feeding the tail reference sat at about 0.75 V of VSD against 0.15 V for the fold sources, and at fast_hot the replica ran in triode (7.6 mV of VDS), because the reference's VGS (0.22 V) is below the tail node (0.44 V). Rejected.
2. As 1, with that PMOS source cascoded from the fold cascodes' bias, so it sees the folds' VSD. The tail fell to 38.8 uA at tt but stayed at 1.52 times the fold current at fast_hot (slew 14.5 uA), because the replica still ran in triode. Rejected.
3. A plain diode again, with the tail and its diode at L = 2 um. The bias then starved itself at slow_cold (fold sources at 43 mV of VSD, 19.4 uA): the fold cascodes' bias was mirrored from the tail reference, which now hangs on that bias through its cascode. Mirroring it from the NMOS cascode's bias diode instead broke the loop. Slew current 15.2 uA at fast_hot, too close to 15. Rejected.
4. Folds at 35 uA and cascodes and mirror at 15 uA. Every corner and crossing met the budgets (at least 11.4 uA per cascode, 23.7 uA of slew, tail moving at most 5.4 %, reset loop 68.4 deg or more), and in the macro at fast_hot (`signoff sim ... settle history`, extracted core) settling was 24 uV and the over-range recovery 17 uV. But the noise was 1.002 fF at fast_hot (`signoff sim ... noise`, extracted core), with the OTA's reset term up from 420 to 488 uV. Rejected.
5. Tail at 50 uA and folds at 40 uA, so the fold-to-tail ratio falls from 0.875 to 0.8: 1.005 fF (schematic). The sampled reset noise goes as kT times the capacitance on INM times an excess factor of the OTA, so a larger pair gm alone does not lower it; only the ratio of the folds' and mirror's gm to the pair's does. With a filter on the tail's gate (0.8 MHz), which keeps the reference branch's noise out of the reset loop's band: 0.977 fF. With MOS filters, an NMOS in triode and an NMOS gate capacitor on the tail gate, and a PMOS in triode ahead of the fold gates, whose own gate capacitance closes the filter: 0.952 fF (schematic, `signoff sim ... noise --corner fast_hot --schematic`). The filters are MOS devices because the core's layout script draws only transistors and Cf units. In the macro at the three corners (`signoff sim ... sweep settle history noise loop`, extracted core) noise was 0.919, 0.874 and 0.943 fF, but two faults showed. The code step fell to -2.56 % at tt and -3.11 % at fast_hot, because with 15 uA in the cascodes the OTA's mid-range gain fell from 65 to 60 dB (the OTA alone gave -0.84 and -1.35 % on the one-block bench). And at slow_cold the settling figure rose to 472 uV and the INL to 0.57 %, because the filters' resistors were far larger than intended: 186 kohm at ss and 734 kohm at ff for the 0.5/20 um NMOS, 1.09 Mohm at ss for the 0.5/10 um PMOS (a .op of each device at its bias), so the tail and fold currents crept for microseconds after the wake. Rejected.
6. As 5, with the cascodes at L = 4 um and twice the width: the OTA's step error at fast_hot only went from -1.35 to -1.07 %, because the fold sources and the mirror at about 0.1 V of VDS set the output resistance, and the reset loop fell to 36 deg. Rejected.
7. As 5, with the NMOS mirror at L = 4 um: the reset loop fell to 58 deg at fast_hot. Rejected.
8. Folds at 35 uA and the tail at 45 uA, so 12.5 uA stays in each cascode at balance: the OTA's step error at fast_hot is -1.13 %, the mid-range gain about 2 dB higher, and the fold-to-tail ratio 0.78. The filter resistors are a 0.5/4 um NMOS (40 to 44 kohm at every corner) and a 1/1 um PMOS (66 kohm at ss, 30 kohm at ff), which put the tail filter at 1.9 to 2.9 MHz (an .ac of the filter with the tail's gate at ss, tt and ff) and the fold filter near 1 MHz, with time constants under 0.35 us. Kept.

9. As 8, in the macro at the three corners (`signoff sim ... sweep settle history noise`, extracted core): code step -2.06, -2.00 and -2.53 %, settling 12, 13 and 18 uV, over-range recovery 22, 33 and 24 uV, but noise 0.914, 0.872 and 0.974 fF, too close to 1 fF once the noise is referred with the measured Cf. The breakdown at fast_hot (schematic) put the fold filter's own PMOS resistor at 149 uV in the reset term, more than the IB_OTA diode's 113 uV that it filtered, because at a 1 MHz pole its kT/C lands inside the reset loop's band, and a lower pole would slow the wake again. Without that filter: 0.972 fF (schematic). The integrate-phase term (259 uV) falls with the load that the hold capacitor puts on the OTA, and the OTA now settles with room to spare, so the hold capacitor went from 3 to 4 pF: 0.951 fF, settling 22 uV, OTA loop 67.7 deg and buffer loop 81.4 deg at fast_hot (schematic). Kept.

The same round moved the VSS Metal4 column between the INM and FB columns of the core, which took the INM-to-FB coupling from 21.3 to 16.1 fF (`signoff extract`), about +0.4 % on the code step.

The kept OTA on the one-block schematic bench (`python3 -m gibbous.blockbench gc_integrator CORNER`, with the 4 pF hold capacitor); the gain is the least over 0.17 V to VDD - 0.2 V:

.. list-table::
   :header-rows: 1

   * - corner
     - tail uA
     - fold uA
     - least cascode uA
     - slew uA
     - tail move %
     - reset loop deg
     - integrate loop deg
     - least gain dB
   * - tt
     - 43.7
     - 33.0
     - 10.9
     - 22.9
     - 4.4
     - 69.3
     - 80.8
     - 36.5
   * - slow_cold
     - 39.6
     - 32.2
     - 12.3
     - 25.1
     - 5.2
     - 69.8
     - 82.0
     - 41.2
   * - fast_hot
     - 48.7
     - 33.9
     - 9.0
     - 19.9
     - 3.4
     - 65.4
     - 77.7
     - 30.8
   * - ss_cold_low
     - 39.6
     - 32.2
     - 12.3
     - 25.1
     - 5.2
     - 69.8
     - 82.0
     - 41.2
   * - ff_hot_low
     - 47.4
     - 33.8
     - 9.5
     - 20.7
     - 3.6
     - 65.9
     - 78.4
     - 31.0
   * - ss_passive_fast
     - 39.6
     - 32.2
     - 12.3
     - 25.1
     - 5.2
     - 68.0
     - 82.0
     - 41.2
   * - ff_passive_slow
     - 48.7
     - 33.9
     - 9.0
     - 19.9
     - 3.4
     - 67.1
     - 77.7
     - 30.8

The tail still rises by about 9 % from tt to fast_hot against the folds, because the NMOS diode's VGS and the tail's drain voltage move apart over corners. L = 2 um keeps that within the slew budget. The OTA with its bias branches draws 97 uA at tt and 100 uA at fast_hot, against 82 uA before, and its mid-range gain is 60 to 62 dB against 65 dB. The reset switch's middle node dips 23 to 26 mV at the RST fall, and the step on OUT is -0.2 to -1.2 mV.

Analog-ground noise
-------------------

gc_agnd was reworked for noise. On its one-block bench (benches/blocks/gc_agnd_tb.sp, .noise from 1 Hz to 1 GHz, schematic) AGND went from 58.0 to 16.0 uV at tt (52.8 to 14.6 at slow_cold, 69.3 to 18.7 at fast_hot) and AGNDQ from 12.6 to 7.3 uV at tt. Below the loop bandwidth the follower's noise goes as kT over its compensation capacitor, and above it as kT over the decoupling, so both grew: compensation 5 to 120 pF, decoupling 20 to 101 pF, and the AGNDQ filter 26 to 80 pF. The block now draws about 362 uA at tt and adds about 0.17 mm2 of cap_cmim. Failures met on the way:

* A larger compensation capacitor alone stalled at 34 uV, because the output PMOS, the zero resistor and the NMOS sink set the noise above the loop bandwidth against the load. The sink became a 2.5 kohm rppd, the zero resistor fell to 0.4 kohm, and the decoupling grew.
* The NMOS sink carried the bias filter's noise onto AGND (19 uV from its 100 kohm resistor). The resistor sink removed that path.
* Wake-up took 4.5 to 5.4 us, because the first stage slewed 1.2 V across 120 pF from power-down. A transmission gate now shorts O1 to AGND during the precharge.
* A slower bias filter (200 kohm, 5 pF) made the tail current creep after wake-up, which moved AGNDQ through the input gates for microseconds. It went back to 100 kohm and 2 pF.
* 80 pF on AGNDQ was too slow for 4 us behind 2 x 100 kohm. The divider became 2 x 25 kohm (24 uA) and the precharge divider 2 x 5 kohm.
* The precharge release left about 0.8 mV on AGNDQ through unbalanced end switches. The NMOS end switches of both dividers were resized.
* The tail NMOS leaked 262 nA at fast_hot with TAIL clamped to VDD in power-down. A short stack switch under the tail fixed it. The new O1 gate leaked 63 nA until it was made 0.5 um long, and its clamp was widened to 4 um so that 120 pF recharges before the sleep current is measured at slow_cold.
* The plate kick reached AGNDQ through the larger input-pair gates (64 uV). A 12 pF capacitor on TAIL and a smaller 144u/3u pair brought it to 14 to 20 uV.
* The .ac and .noise operating points needed gmin stepping, through the starved one-shot node TMR and the follower loop. The one-block bench now gives .nodeset values for them.

Other failures
--------------

* Code step with the extracted core: Magic extracts about 29 fF from INM to FB in the drawn core, 2.4 % of Cf, while the reference array is still schematic. The code step fell from -0.11 % to -2.94 % at fast_hot (`signoff sim ... sweep --corner fast_hot`, extracted core). A Metal5 plane under the whole Cf array put the TopMetal1 straps of INM over FB metal between the units. Narrow straps along the units' edges replaced it, which brought the coupling to 21.5 fF (`signoff extract`). An extraction of copies of that core (commit 3f386f5) with one layer removed at a time, run outside the project, split what was left: about 8.0 fF is Magic's sidewall rule for TopMetal1 over each unit's own Metal5 margin (0.33 fF a unit), which the kit's cap_cmim model already holds in its perimeter term, so it is counted twice; 5.5 fF is the TopMetal1 straps crossing the units' own Metal5 enclosure; 4.8 fF is the INM and FB Metal4 columns side by side at 0.5 um for 49 um; 1.7 fF is fringe to neighbouring units. It is not the fringe of each unit's top plate, as this note said before. A VSS column now runs between the INM and FB columns, and `signoff extract` gives 16.1 fF.
* Code change at the CLK rise: with CODE going from 0 to 16 at the CLK rise itself, the held sample moved by 3.1 mV at tt on the first whole-macro schematic (1.0 mV after the hold capacitor grew to 3 pF). A change 100 ns after the rise moved it by 0.3 uV (0.1 uV), so the timing rule in the README stands and benches/code_timing.sp keeps the allowed case as a row.

Sequencer and model
-------------------

* The delay cells were first instantiated as `cell`, which Icarus takes as a keyword. They are called `stage`.
* Icarus's `$isunknown` reported known outputs as unknown, so the testbenches test the reduction XOR against `1'bx` instead.
* EN set low in its declaration is no event at time 0, so flops that wait on its edge stayed unknown. The testbenches drive EN low with a nonblocking assignment at time 0.
* The kit's model of the delay cell has no delay, so the testbenches annotate each of the eight stages from an SDF file with the Liberty figures.
* OpenROAD's Verilog reader stopped on `dont_touch = "true"`. The attribute is now given without a value.
* The power grid skips cells marked do-not-touch, which left the delay cells unpowered. The flow clears the mark before the grid and sets it again after, checking that each stage has VDD and VSS.
* A 40 um core left no room for the TopMetal1 straps (PDN-0185). The core is 60 um.
* The model's first settling fit at fast_hot compared the sample with the value 4 us later, which includes INM leakage, and found no exponential. The settled value is now taken back along the leakage ramp.
* ngspice exits 0 after an error in a control block, so the model bench fails on any `Error` line in a log.
* With the sequencer in the macro, the startup bench's operating point failed at slow_cold ('timestep too small', trouble with node irefm). In power-down gc_bias opens the IREF path, which left the bench's tanh-limited current source almost floating. The benches now put a 1 Gohm bench resistor beside that source.
* With the sequencer in the macro, the settling row at fast_hot rose from 247 to 842 uV (CI run of 3f390d8), still under 1000 uV. Cause, read from the waveform of that run's fast_hot settle deck run again with more nodes saved: the bench's first short code-0 conversion used to follow two wake conversions at code 0 and is now the first after HOLD is released. Its 3 pF hold capacitor, which joins VINT in integrate, still holds the analog-ground level, so the OTA slews it from 0.63 V down to 0.24 V, where its gain falls (integrator_gain_range), instead of starting from the last sample. One microsecond into integrate, the first conversion is 0.61 mV short of the second at the same code; the 5 us reference integrate adds about 0.29 mV of INM leakage ramp (about 80 uV/us at 100 C). A code change from 16 to 0 between conversions starts from a similar state, so the bench's figure stands as the row's worst case. No fix was made then; the next notes change the bench.
* The CI run of 6b8afcf failed: after the buffer gained its sink diode, the power-down operating point of the sweep and startup benches failed at slow_cold ('timestep too small'), as the model deck's had under the bit-4 fault. Every bench that starts in power-down now starts unpowered instead, as the supply bench already did: VDD and the bench's IREF supply rise from 0 V in 1 ns, so the operating point is all zeros, and EN rises 20 ns later, with the sequencer in reset. The CLK fall at 1 us still samples EN, so the wake timing is unchanged. `signoff sim` of sweep, startup, settle and code_timing at slow_cold then converged without stepping, and the startup time stayed at 7.97 us.
* Starting unpowered moved the settling figure at fast_hot from 862 to 431 uV, because the bench's first code-0 conversion follows the wake and its hold capacitor's starting charge had changed. The figure depended on a start-up state, so the settle bench now also reads code 0 at 500 kHz right after code 16, where the hold capacitor starts from the code-16 level, and the row takes the worst of the three. That case gives 956 uV at fast_hot against 1000 uV (169 uV at tt and 147 uV at slow_cold), so the row is met with 44 uV to spare. About 0.3 mV of it is the INM leakage ramp in the 5 us reference integrate, and the rest is the integrate loop's settling at 0.24 V, where the OTA's gain is low (integrator_gain_range).
* With the sequencer in the macro, the power-down current at tt with CLK running rose from 28 to 84 nA, 52 nA of it from the sequencer's flip-flops, which keep clocking while EN is low. It is far under the 1000 nA row, so CLK is not gated ahead of the sequencer.
* The planted fault bit4_extra_unit crashed the model bench's macro deck at slow_cold: the power-down operating point failed at the IREF node although the clean circuit converged. A .nodeset at VDD on that node let the faulted run finish (model code step +4.05 %, caught by model_code_step), but the clean run then failed at slow_cold in the same way. The .nodeset was taken out again. The cause: the extra unit is a capacitor and changes nothing at DC, but it reorders the matrix, and the power-down operating point, where most nodes are held only by off devices, converged or failed on such small changes (the clean run needed dynamic gmin stepping). Fix: the macro deck now starts unpowered, with VDD and the bench's IREF supply ramping from 0 V in the first microsecond and EN low, and CLK, EN and CODE start one CLK period later. Its operating point is all zeros. `signoff sim signoff/gibbous_cap.toml model` then converged without gmin or source stepping at all three corners, with and without the fault. Clean: model code step -1.99 % at tt, -2.00 % at slow_cold and -2.44 % at fast_hot. With the patch applied to a copy: +4.14 %, +4.05 % and +3.66 %, so model_code_step catches the fault. The macro deck later took the benches' simpler start (VDD up in 1 ns, EN 20 ns later, the timing of the first cut), and the same six runs gave the same code steps, again without stepping. model_gain at fast_hot moved from -0.04 to -0.14 %, because the code-0 conversion that the deck compares is the first after the wake, whose settling follows the hold capacitor's starting charge (see the settle bench note above).

Benches at the range ends
-------------------------

* The first settle bench compared a conversion with a different one 18 us earlier, after a 5 us hold, so its figure mixed two histories, and about 303 uV of its 956 uV at fast_hot was INM leakage in the 5 us reference integrate. The bench now lengthens the read conversion's own integrate half to 10 us. VINT at the nominal CLK rise is the 500 kS/s value, because the run is the same up to that instant. The settled value is the line fitted to VINT from 6 us into the half, taken back to that instant, and its slope times Cf is printed as the INM leakage. A fit from 3 us still caught a 0.9 us tail of analog ground and read the leakage at tt 20 times too high.
* The over-range bench first gated its extra sensor capacitance with a hard B source, and the transient stopped with 'timestep too small'. A 1 kohm in series with the source fixed it.
* The loop bench's range-end operating points failed at slow_cold ('timestep too small'), until a .nodeset that follows each configuration's target level was added. The 1 Gohm DC path across Cf became 20 Mohm with a bench DC source, because 0.13 nA of INM leakage at fast_hot would have moved a 1 Gohm operating point by 0.13 V. The one-block integrator bench's integrate loop now uses 20 Mohm for the same reason.

Noise at the hot crossings
--------------------------

With the output branch carrying its designed current, the noise at the two hot crossings rose above 1 fF: 1.045 fF at ff, 100 C, 1.14 V with bcs passives and 1.008 fF at ff, 100 C, 1.26 V with wcs passives (`signoff sim crossings/gibbous_cap.toml noise`, extracted core), against 0.920 and 0.910 fF before. The lower supply and the low Cf both shrink the output per fF there, while the OTA's sampled noise is the same as at fast_hot. Two trials on the schematic at ff, 100 C, 1.14 V, from 1.048 fF:

1. A 80/10 um PMOS gate capacitor from IB_OTA to VDD, which moves the IB_OTA diode's pole from about 6 MHz towards 1.5 MHz without a resistor's noise: 1.040 fF. The diode's correlated noise in the folds was only part of what the filter removed. Not kept.
2. As 1, with a 5 pF hold capacitor: 1.024 fF. Not kept, because it still misses and costs another 1 pF of MIM and integrate bandwidth.

Without a load in the reset loop the locked corners kept 5 % of margin (0.951 fF at fast_hot) and the crossings missed. The reset-phase load below closes both.

Reset-phase load
----------------

The held sample's noise was led by the OTA's own noise frozen on INM at the RST fall. In reset the OTA is a unity-gain follower into the 8.6 pF on INM, so the variance it freezes goes as its excess noise factor over the load on its output. The folds and the mirror carry most of that factor, and their gm can't come down (the folds already sit at their saturation voltage, and the slew budget fixes their current against the tail's). So the reset loop carries a larger load instead.

gc_sample_hold holds 16 pF of cap_cmim (two 8 pF units) on VINT through a 24/48 um CMOS switch driven by RSTD, with its plate on AGND through a small pair while RSTD is low. RSTD is high whenever RST is, so the reset loop always has the load. RST falls first and freezes INM with the load still on, and RSTD opens the switch td later, when INM is already isolated, so its channel charge lands on the driven VINT. The switch is wide and short, because its thermal noise reaches the held sample through the loop (37 uV at VOUT at fast_hot). Past about 16 pF the INM-side reset switch's noise grows faster than the OTA's term falls. With every device counted, the noise bench gives 0.727, 0.739 and 0.762 fF at tt, slow_cold and fast_hot, and 0.840 and 0.807 fF at the two hot crossings (`signoff sim ... noise` on 554df1c, extracted core), against 0.901, 0.854 and 0.951 fF and 1.045 and 1.008 fF before. The reset loop's margin rose to 76.4 deg at fast_hot with its crossover at 2.5 MHz. A MOS filter on IB_OTA was not added: gc_bias is now 36 uV of the 313 uV reset term at fast_hot.

Failure met: the first `.ci/run` with the load stopped on one of the 30 mismatch samples of the bridge offset bench at tt ('timestep too small' at the bench's IREF node, 1 ns after a CLK edge). A 1 pF pin capacitance there moved the stop to another sample and to the CLK node, and 100 fF on CLK moved it again. Each sample's deck converged with either a 1 ns step limit or a 1 Tohm shunt on every node (`.option rshunt`), and both gave 30 of 30 samples. The bench keeps the pin capacitances and the 1 ns step limit, which adds no element to the circuit, and gives 3.48 mV (`signoff sim ... bridge_offset --corner tt`).

Failure met: with the load in, the loop bench's reset-state operating point failed at slow_cold and at both ss crossings ("Transient op failed, timestep too small" after gmin and source stepping), while the integrate states converged. A guess for the load's node alone did not help. Guesses for SNS, VOUT, VOUT_FB, X and the hold capacitor's plate P at VDD/2, beside those for the load and for analog ground, made it converge at every corner; the solutions at the corners that converged before did not move (76.49 deg at ff, 100 C, 1.14 V in both runs).

OTA output stack
----------------

The one-block bench prints VDS minus the model's vdss for every device of the output branch at 0.24 V, mid-range and 0.99 V, the read's ends over every corner (`python3 -m gibbous.blockbench gc_integrator tt slow_cold fast_hot`, schematic). Every fold source, cascode and mirror device of the output side is in saturation at mid-range at every corner but xmn4 at fast_hot (0.6 mV under). The devices under vdss at a level that the read reaches are:

.. list-table::
   :header-rows: 1

   * - corner
     - device
     - 0.24 V
     - mid-range
     - 0.99 V
   * - tt
     - xmnc3, xmn3 (mirror input side)
     - -11.9, -7.7 mV
     - -12.3, -7.4 mV
     - not reached
   * - tt
     - xmn4
     - -6.5 mV
     - met
     - not reached
   * - slow_cold
     - xmfold1, xmfold2
     - -1.8, -1.9 mV
     - -2.7, -1.7 mV
     - not reached (code 16 ends at 0.90 V)
   * - slow_cold
     - xmn3, xmn4
     - -2.7, -3.7 mV
     - -2.5 mV, met
     - not reached
   * - fast_hot
     - xmnc3, xmn3 (mirror input side)
     - -125, -52 mV
     - -126, -52 mV
     - not reached (code 16 ends at 0.65 V)
   * - fast_hot
     - xmnc4, xmn4
     - -28.5, -13.1 mV
     - met, -0.6 mV
     - not reached

The mirror's input side sits under vdss at every level at tt and fast_hot. Its drain is the mirror's gate, so that costs the mirror's accuracy, not the output resistance, and it moves every level alike: a static offset, and nothing of the code step or the INL. The output-side devices cost gain where the read goes. At fast_hot the gain falls from 61.4 dB at mid-range to 51.2 dB at 0.24 V, where xmnc4 and xmn4 are under vdss at code 0. With a feedback factor of about 0.11 that takes the finite-gain error from about 0.8 % to 2.5 % at the bottom of the range, so by that estimate it accounts for about -0.5 % of the code step at fast_hot (-2.58 % against -2.10 % at tt in the `.ci/run` of 3ce17d1) and is the likely source of the larger INL there (0.094 % against 0.016 % at tt); no run separates the two. At slow_cold the folds are 2 to 3 mV under at every level and the gain is 60.4 dB at mid-range; the INL there is 0.050 %. At ff, 100 C, 1.26 V with slow passives, where code 16 reaches 0.98 V, xmpc1 is 34 mV under at 0.99 V on the fast_hot bench (44.2 dB there), and the crossing's sweep gives INL 0.159 % and a code step of -1.97 %. No change to the drawn core was made for this; integrator_gain_range in signoff/pending carries the figures.

Core layout
-----------

* The core's new AGND port reaches a single Metal3 track, so its Metal4 column was 0.5 um long against its 0.6 um pin, and KLayout's DRC flagged Pin.f_M4. Every column is now at least 1 um long.
* With the VSS column moved between the INM and FB columns, the INM wire out of the Cf array ran 0.1 um from a VSS track in the bottom channel (M3.b). The height of that wire is now chosen clear of the VSS tracks as well as the INM and FB ones.

Model against 17 codes
----------------------

* With the macro deck reading all 17 codes, the bit-4 fault stopped the faulted run at fast_hot with 'timestep too small' at the bench's IREF node, so the row failed by a crash, which is no catch. The deck now holds the time step to 1 ns; the clean readings moved by under 8 uV, and the deck costs about 40 % more CPU.
* The settling deck first started the hold capacitor at the other code's level (code 16 before code 0), the settle bench's worst case. At fast_hot that fitted a 227 ns settling constant and took model_gain to -1.19 % and the code-8 error to 3.2 mV, because the model's one settling parameter scales with the step while that kick does not. The deck now starts it at the neighbouring code's level, as in the sweep that the model is compared with (91 to 125 ns).
* The model's offset was read 14 ns after the RST fall, where VINT still moves with the reset switch's charge (-3.36 mV against +0.63 mV settled). It is now taken from the settled outputs.

Resistive half-bridge mode
--------------------------

The bridge mode reuses the fixed part of the reference array as the bridge's input capacitor. gc_refarray splits the 56 fixed units into halves A (plate PFA) and B (PFB) of 28. In the capacitive mode both halves keep the old drive, AGND in reset and VSS in integrate, through AGND pairs of half the old width and one VSS NMOS each. In bridge mode both halves sit on BRG in reset through CMOS pairs of 4 and 8 um, and in integrate half A steps to VDD through a 2.5 um PMOS while half B steps to VSS. The charge from BRG therefore comes from the rails, and analog ground carries only the switched units' charge, as in the capacitive mode. The plate drives are NAND gates of the phases and the mode, so both modes go through the same two gate delays from RSTD and INT. BTOP is an inverter whose 80 um PMOS (eight fingers) has 31 ohm at slow_cold with the bridge's 27 uA, measured with a short .op deck of the kit's devices. The same deck gave 22 kohm for a 1/2 um CMOS pair at 0.6 V at slow_cold, which is why the BRG pairs are four times that size (5.5 kohm on 1.4 pF, 8 ns, against the bridge's 130 ns).

The power-down current at fast_hot rose from 1364 nA (`make signoff` on 3fff70e) to 1960 nA (`.ci/run` of 3ce17d1), and at tt from 92 to 113 nA. A one-device .op of BTOP's 80 um PMOS, off, gives 413 nA at ff, 100 C and 2.8 nA at tt; the gating in gc_refarray and the five added sequencer cells leak the rest. The stretch row allows 10 uA and the typical row 1 uA, so we kept the short channel that the 44 ohm budget asks for.

Leakage onto BRG is a static error, not a settling one. In the bridge_settle runs BRG's settled level at the end of the lengthened reset half sits 0.15 mV above the ideal divider of BTOP at the code-16 window end at fast_hot (68 kohm, 16.6 kohm source), which is about 9 nA from the off rail and AGND switches of the plates into BRG, and under 1 nA at the code-0 end. That is 44 ohm of Rs at 68 kohm, and the gain and offset rows carry it. At tt and slow_cold the same comparison of the reset and integrate levels gives under 0.1 nA.

The sequencer takes MODE on the first CLK fall after EN into BRIDGE_EN and holds BRG at VSS (BRG_HOLD, through the BRG pairs and half B's VSS switch) until the next CLK rise, one period before HOLD's release. An open BRG pin then starts the first conversion at VSS and its first sample clips at the bottom of the range, and a connected bridge has two half periods to recover.

Failures met on the way:

* The first bridge deck read each conversion's Rs at its held-sample instant, by which time the next conversion's Rs was already set. Found by reading the deck before its first run. It now reads Rs at the conversion's integrate start.
* The BRG kick was first measured against BRG at the end of the lengthened integrate half. At fast_hot that gave -226 uV at the code-16 window end and -79 uV at the code-0 end (`signoff sim ... bridge_settle --corner fast_hot`), both of the same sign, which a decaying kick cannot give. With the plates off BRG the off BRG switches' leakage at 100 C moves BRG by about 13 nA times the bridge's 16.7 kohm, a level that the reset half never sees. The deck now lengthens each read conversion's reset half to 5 us and takes BRG's settled level at its end, with the plates on it: 73, 99 and 55 uV at tt, slow_cold and fast_hot.
* The sequencer's first mode flop was reset by EN low and took MODE only while enable_seen was low. An EN rise inside the flops' recovery time could release enable_seen one fall ahead of the mode flop, which then never took MODE, so that wake-up ran in the capacitive mode without any sign. The mode flop now has no reset and takes MODE on every fall until enable_seen is set, the setting fall included, and BRIDGE_EN is its output gated by enable_seen, so EN low still clears it at once. seq_bench gives 0 failures, the reset test 0 unknown outputs (the gated output is known although the flop is not), and the flow 0 violations with 0.128 ns of slack.
* The bridge noise deck first printed Cfix with `$&`, which reads a vector, not a parameter. A DC source carrying the value is read after the last operating point instead.
* With the bridge mode's gating in gc_refarray and the larger sequencer, the model bench's 17-code macro deck stopped at slow_cold at the HOLD release (4.0009 us) with 'timestep too small' at the bench's IREF node, while the sweep bench, the same circuit without the 1 ns step limit, ran through. The node held only the bench source, a 1 Gohm path and the pin, so it was stiff. The model's macro decks now put 1 pF on it, as a pin would have, and a copy of the failing deck then ran past that instant.
* The first whole run after the bridge mode (`.ci/run` on 08eb263) failed two benches that had not been re-run by hand. The startup bench stopped at tt at the HOLD release (4.0007 us) with 'timestep too small' at the bench's IREF node, as the model deck had, and takes the same 1 pF there now. The loop bench's operating point at slow_cold failed outright: dynamic and true gmin stepping, source stepping and the transient fallback all failed, while tt and fast_hot converged directly. Removing the idle bridge or shrinking the BTOP PMOS did not help, and a .nodeset on IREF did not either. The guesses for analog ground's one-shot and follower that the model's block deck already gives gc_agnd made it converge directly, so the loop bench carries them.
* The model bench took up to 9 minutes a corner with other runs beside it, close to its 10 minute time-out and the script's own 600 s wait for each macro deck. The configuration now triples every time-out (patience = 3) and the script waits 1500 s.
