Design notes
============

gibbous-cap turns the charge of a capacitive sensor, taken against an on-chip reference array, into a held voltage for the die's ADC. Each 2 us conversion has a reset half (CLK high) and an integrate half (CLK low). In reset the OTA of gc_integrator is auto-zeroed through its reset switch while EXC and every plate of the reference array sit on analog ground. In integrate EXC steps to VDD and the selected reference plates step to VSS, so the net charge lands on the feedback capacitor Cf. gc_sample_hold takes VINT at the end of integrate and drives VOUT into the ADC during the next reset half.

Analog ground exists twice. AGNDQ is the filtered divider node and the only reference of the OTA and the hold buffer. AGND is a follower of it that drives EXC and the plates and takes the rest nodes of the analog switches, so no switch or plate kick lands on AGNDQ.

Figures name the run that made them. "Extracted core" means a macro run with the Magic extraction of the drawn gc_integrator and every other block on the schematic, which is how `signoff` runs the macro. The one-block benches under benches/blocks/ are schematic runs of `python3 -m gibbous.blockbench BLOCK CORNER`. A sizing figure given without a run (a bias voltage, an on-resistance, a time constant) is the one that the cell's own comments give.

gc_bias
-------

gc_bias mirrors the 10 uA at IREF into three cascoded 10 uA sinks, one for each client: IB_OTA, IB_AGND and IB_SH. IREF enters through a transmission gate (4 um NMOS, 8 um PMOS) that opens in power-down, so the external current stops instead of being shunted to VSS.

The reference branch is a self-biased cascode. A 20 kohm rppd (0.5/39 um) between the cascode gate and the mirror gate puts the cascode gate 0.2 V above the mirror gate at 10 uA, which leaves the 2/2 um mirror devices about 0.2 V of VDS under their 2/0.5 um cascodes. Each client sink is a copy of the reference pair. In power-down both bias gates are clamped to VSS.

The bias reaches the held sample mainly through the OTA's fold sources. In the reset term of the noise estimate gc_bias is 36 uV of 313 uV at fast_hot (`signoff sim ... noise` on 554df1c, extracted core).

gc_agnd
-------

gc_agnd makes both analog grounds from VDD/2. AGNDQ is an rppd divider behind an RC filter, and AGND is a two-stage Miller follower of AGNDQ onto a large decoupling capacitor. AGND_EN turns the block on, and a self-timed precharge brings AGNDQ and the follower near their final levels during the first 1.5 us.

**Divider and filter.** The main divider is 2 x 25 kohm of rppd and draws 24 uA. Each resistor is 4/73 um, about 1500 um2, which keeps the divider's noise at DMID near 0.2 mV rms. It is switched at both ends, by a 65/0.5 um PMOS in 13 fingers and a 6 um NMOS, about 0.13 kohm each. The PMOS is 0.5 um long to cut its leakage at 100 C. A 1.25 kohm rppd after the divider's 12.5 kohm feeds AGNDQ, which carries 80 pF of cap_cmim in ten 8 pF units. Half of them go to VDD and half to VSS, so AGNDQ follows VDD/2 on a supply step. The 80 pF sets AGNDQ's kT/C noise (7.3 uV rms at tt on the one-block bench, 8.6 uV at fast_hot), and with the low divider resistance the filter's time constant is about 1.1 us.

**Precharge.** A one-shot times the precharge. A starved 0.15/36 um PMOS charges 0.49 pF with about 0.2 uA and crosses the next inverter 1.5 us after AGND_EN (2.1 us at slow_cold). That inverter is 0.3/1 um, so its crowbar current stays low on the slow ramp. While PRE is high, a 2 x 5 kohm divider drives AGNDQ through one transmission gate at its mid node, which gives a time constant near 0.2 us. The divider's end switches are a 130/0.5 um PMOS of about 60 ohm (1 % of a half) and a 12 um NMOS. The mid-node gate (16 um NMOS, 32 um PMOS) is wide enough to drive 80 pF at mid-rail at slow_cold. It opens about 1 ns before the end switches, which follow PRE through a slow 0.5 um-long stage, so a skew between the end switches cannot kick AGNDQ at release. Once AGNDQ has settled the gate carries no current. While it is open its far side PMID rests on AGND through a small NMOS, so the open gate holds off almost no voltage and does not leak into AGNDQ at fast_hot. AGND takes the end switches' leakage instead.

During the precharge a second gate shorts the follower's first-stage output O1 to AGND. The output stage then runs as a diode into its sink, and both ends of the compensation capacitor start within about 20 mV of their final values. The precharge draws about 240 uA for 1.5 us (one-block bench).

**Follower.** IB_AGND's 10 uA enters a PMOS diode (IB_AGND near 0.62 V) and is copied into a 4/4 um NMOS diode at gm/ID near 8. A 100 kohm rppd and 2 pF filter that bias into NBF. The 0.3 us time constant is short enough for the wake-up, and NBF feeds only the tail, whose noise is common mode.

The first stage has a 78 uA tail (32/4 um, eight times the diode, gm/ID near 8) above a short 8 um stack switch that drops 12 mV. The NMOS input pair is 144/3 um at gm/ID near 20, 430 um2 each for flicker noise and offset. Its load is a 96/8 um PMOS mirror at gm/ID near 7, whose noise counts at about 0.35 of the pair's. With 39 uA a side the pair's gm is near 0.77 mS, which holds the loop near 0.7 MHz on 120 pF of compensation. A 12 pF capacitor on TAIL holds the tail node during the plate kick on AGND_FB, so the kick does not reach AGNDQ through the two gate capacitances.

The output stage is a 144/2 um PMOS at 240 uA (gm near 1.6 mS). Its W/L is six times the mirror's at six times the current, so O1 sits at MIR's level. Its sink is a 2.5 kohm rppd (8/77 um, 30 uA/um), so no bias noise reaches AGND through a current source, and the sink's noise current is a quarter of what a 240 uA NMOS sink would give. Compensation is 120 pF (15 x 8 pF) with a 0.4 kohm zero resistor (about 0.65/gm2), and AGND carries 101 pF of decoupling (12 x 8.4 pF). Both capacitors are large because the first stage sets AGND's noise against Cc below the loop bandwidth, and the output stage, Rz and the sink set it against the decoupling above it. A larger Rz would add its own noise on AGND.

**Power-down.** TAIL, MIR and O1 are pulled to VDD, and NBIAS, AGND and AGNDQ to VSS. With TAIL at VDD the wide input pair sees no drain-source voltage and does not leak at fast_hot. The short stack switch has a much higher threshold than the 4 um tail device, so it is the stack switch that holds off the VDD on TAIL. The 4 um O1 clamp recharges the 120 pF of Cc in about 0.6 us at slow_cold. AGND falls below 1 mV about 1 us after power-down through its clamp and the sink, and AGNDQ's clamp discharges 80 pF in about 0.2 us.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - slow_cold
     - fast_hot
     - run
   * - supply current
     - about 362 uA
     -
     -
     - one-block bench
   * - AGND noise, 1 Hz to 1 GHz
     - 16.0 uV
     - 14.6 uV
     - 18.7 uV
     - one-block bench
   * - AGND within 0.3 mV after EN
     - 1.86 us
     - 2.76 us
     - 1.98 us
     - startup bench, `make signoff` on 3fff70e
   * - AGNDQ within 0.3 mV after EN
     - 1.49 us
     - 2.00 us
     - 1.06 us
     - startup bench, `make signoff` on 3fff70e
   * - AGNDQ movement from auto-zero to sampling, codes 0 and 16
     - 0.4, 0.1 uV
     - 5.5, 0.1 uV
     - 1.1, 0.1 uV
     - sweep bench, `make signoff` on 3fff70e
   * - follower loop phase margin
     - 63.7 deg
     - 63.5 deg
     - 64.7 deg
     - `.ci/run` of 554df1c

On the one-block bench the plate kick reaches AGNDQ through the input pair's gates with 14 to 20 uV.

gc_integrator
-------------

gc_integrator is the drawn core. It holds a single-stage folded-cascode OTA with an NMOS input pair, the feedback capacitor Cf and the reset T-switch. The pair's inputs are INM, the virtual ground on SNS, and AGNDQ. OUT and FB are separate ports so that a loop bench can break the loop there, and the top cell joins them as VINT.

**Bias.** IB_OTA's 10 uA enters a 40/1 um PMOS diode. The PMOS mirrors run at 2.5 uA per 10 um finger, in weak inversion, so the fold sources keep a low Vdsat and IB_OTA sits well above 0.4 V. Three branches come off it:

* 10 uA into the tail reference, a 16/2 um NMOS diode, through a PMOS source that is cascoded from vbpc like the fold sources, so both sit at the same VSD.
* 5 uA into the NMOS cascodes' bias diode (4/1 um), sized in simulation so that n3 and n4 sit near 0.1 V at ss.
* 5 uA mirrored from that diode into a weak 4/1 um PMOS diode, which sets the PMOS cascodes' gate vbpc. It leaves about 0.115 V across the fold sources at ss, the most that the top of the output range allows, so the fold sources cannot move to strong inversion.

vbpc is mirrored from vbnc and not from the tail reference, because the tail reference hangs on vbpc through its cascode.

**Tail and input pair.** The tail is 72/2 um in nine fingers and carries 45 uA, 4.5 times the reference. Its wide fingers keep Vdsat near 0.12 V, because only about 0.25 V is left under the pair at ss. The tail and its diode are 2 um long, because the diode's VGS and the tail's drain voltage move apart over corners (0.32 V against 0.25 V at ss, 0.19 V against 0.44 V at ff). The tail's gate is filtered by a 0.5/4 um NMOS in triode (40 to 44 kohm at every corner) and a 10/10 um NMOS gate capacitor. With the tail's own gate that puts the pole at 1.9 to 2.9 MHz (an .ac of the filter with the tail's gate at ss, tt and ff), which cuts the reference branch's noise in the upper part of the reset loop's band and keeps the time constant under 0.35 us for the wake. The filter is built from transistors because the core's layout script draws only transistors and Cf units. The input pair is 40/1 um at 22.5 uA a side, with gm/ID about 20.

**Folds, cascodes and mirror.** The fold sources are 140/1 um at 35 uA each, 3.5 times the bias diode. That leaves 12.5 uA in each cascode at balance and 25 uA of slew current, which is twice the fold current less the tail current. The tail is 9/7 of the fold current by design, and the NMOS mirror's error moves the ratio to 1.23 at slow_cold and 1.43 at fast_hot in the macro. The tail rises by about 9 % from tt to fast_hot against the folds, and more than 15 uA of slew current remains. The PMOS cascodes are 120/2 um, deep in weak inversion at 12.5 uA for a small Vdsat, with gm/gds near 300. The NMOS side is a low-voltage cascode mirror at 12.5 uA with 120/2 um cascodes over 60/2 um mirror devices. Both are 2 um long because the NMOS intrinsic gain is only about 35 at this bias.

The sampled reset noise follows the gm of the folds and the mirror against the pair's, so the tail is set from the fold current by the slew budget and is not raised for gm alone.

**Reset T-switch.** The reset switch is two CMOS switches in series, all devices 0.35 um long, with their middle node on AGND while open. The INM-side half is 4 um NMOS and PMOS. Its NMOS sets the on-resistance at slow_cold (2.3 kohm for the whole T-switch at mid-rail) and its PMOS mainly cancels charge. Half-size dummies (2/0.35 um) on the opposite phase take back the INM share of the channel charge. The FB-side half is three times wider (12 um NMOS, 16 um PMOS), because its injection and leakage land on the driven output, and its lower resistance moves the switch pole of the reset loop out. Its PMOS is 4/3 of the NMOS, so their channel charges cancel at mid-rail. The middle node rests on AGND through a 1/0.5 um pair while the switch is open. The INM-side half then holds off no voltage and leaks nothing, and AGND, not AGNDQ, takes the FB-side half's channel charge at the RST fall. The length is a compromise against leakage. The closed dummies' gate leakage into INM grows with W times L and dominates at fast_hot, while the T-switch already keeps channel leakage off INM.

**Cf.** Cf is 24 units of 50 fF cap_cmim (5.72 um square), 1.2 pF as drawn. The noise bench measures the charge gain as 1225, 1345 and 1109 fF at tt, slow_cold and fast_hot (`make signoff` on 3fff70e), and the model's block runs give an extracted Cf of 1.216, 1.334 and 1.099 pF (`.ci/run` of 554df1c).

**Power-down.** The bias gates are clamped to their rails, and OUT is pulled to VSS by a 0.5/0.5 um NMOS, whose length keeps its leakage onto OUT small at fast_hot. vbt, fold1, fold2, tail, n3 and n4 float between off devices, and they are not clamped because nothing depends on their level. With those six nodes started at VDD instead of VSS, the startup deck of tt still wakes in 7.97 us and its first sample that READY marks moves by 2.6 uV (early EN) and 0.7 uV (late EN). The supply deck of fast_hot gives 1968.9 nA against 1969.1 nA. Both decks were run outside CI (doc/design_review.rst).

**Layout.** The drawn core measures 210.0 x 114.2 um. The input pair, the NMOS mirror and the fold sources are interdigitated with dummy fingers, and the 24 Cf units sit in a ring of dummy units. A VSS Metal4 column runs between the INM and FB columns as a shield. The bottom plates are joined by narrow Metal5 straps along each row's lower edge, not by a plane, so the TopMetal1 straps of INM cross no FB metal between the units. Magic finds 16.1 fF from INM to FB beyond the Cf units (`signoff extract signoff/gc_integrator.toml gc_integrator`), which moves the code step by about -1.3 %, because the schematic reference array has no such coupling. About 8 fF of it is Magic's sidewall rule for TopMetal1 over each unit's own Metal5 margin (0.33 fF a unit), which the kit's cap_cmim model already holds in its perimeter term. reference_array_drawn in signoff/pending carries the rest.

Operating figures
~~~~~~~~~~~~~~~~~

The one-block schematic bench prints the output branch's budgets (`python3 -m gibbous.blockbench gc_integrator CORNER`, with the 4 pF hold capacitor). The gain is the least over 0.17 V to VDD - 0.2 V. The budgets hold at every corner and crossing. They are at least 4 uA in each cascode and 15 uA of slew current over the whole output range, a tail current that moves under 10 % with its drain voltage, at least 60 deg in the reset loop, and noise within 1 fF in the macro.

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

These figures were taken before the bench gained the reset-phase load, so the reset loop here has none. On the same bench the OTA with its bias branches draws 97 uA at tt and 100 uA at fast_hot, and its mid-range gain is 60 to 62 dB. The T-switch's middle node dips 23 to 26 mV at the RST fall (24 mV at tt), and the step on OUT is -0.2 to -1.2 mV (-0.8 mV at tt).

In the macro the reset loop, with the reset-phase load, sets ota_pm_deg at 79.3, 83.4 and 76.4 deg at tt, slow_cold and fast_hot, with its crossover at 2.5 MHz at fast_hot, and the core's own bench gives 77.5, 77.5 and 75.3 deg (`.ci/run` of 554df1c). The integrate loop, probed with VINT held at 0.21 V and VDD - 0.25 V, has 90.6 and 93.7 deg at tt, 92.9 and 96.8 deg at slow_cold and 90.1 and 93.6 deg at fast_hot (`make signoff` on 3fff70e). Leakage into INM is 0.0002, 0.0016 and 0.130 nA at tt, slow_cold and fast_hot (`.ci/run` of 554df1c).

OTA output stack
~~~~~~~~~~~~~~~~

The one-block bench also prints VDS minus the model's vdss for every device of the output branch at 0.24 V, mid-range and 0.99 V, the ends of the read over every corner (`python3 -m gibbous.blockbench gc_integrator tt slow_cold fast_hot`, schematic). At mid-range every fold source, cascode and mirror device of the output side is in saturation at every corner except xmn4 at fast_hot, which is 0.6 mV under. The devices under vdss at a level that the read reaches are:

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

The mirror's input side sits under vdss at every level at tt and fast_hot. Its drain is the mirror's gate, so that costs the mirror's accuracy and not the output resistance. It moves every level alike, which makes it a static offset with no effect on the code step or the INL.

The output-side devices cost gain where the read goes. At fast_hot the gain falls from 61.4 dB at mid-range to 51.2 dB at 0.24 V, where xmnc4 and xmn4 are under vdss at code 0. With a feedback factor of about 0.11 that takes the finite-gain error from about 0.8 % to 2.5 % at the bottom of the range. By that estimate it accounts for about -0.5 % of the code step at fast_hot (-2.58 % against -2.10 % at tt in the `.ci/run` of 3ce17d1) and is the likely source of the larger INL there (0.094 % against 0.016 % at tt). No run separates the two. At slow_cold the folds are 2 to 3 mV under at every level, the gain is 60.4 dB at mid-range and the INL is 0.050 %. At ff, 100 C, 1.26 V with slow passives code 16 reaches 0.98 V. There xmpc1 is 34 mV under at 0.99 V on the fast_hot bench (44.2 dB), and the crossing's sweep gives an INL of 0.159 % and a code step of -1.97 %. The drawn core was not changed for this, and integrator_gain_range in signoff/pending carries the figures.

gc_refarray
-----------

gc_refarray holds the reference capacitors on SNS and drives their bottom plates, the sensor's excitation EXC and, in bridge mode, the bridge's top. It has 87 units of 50 fF cap_cmim (5.72 um square, 1.5 fF/um2 of area plus 0.04 fF/um of edge), all with their top plates on SNS. 56 of them form the fixed 2.8 pF, split into half A (plate PFA) and half B (PFB) of 28 units, and 1 + 2 + 4 + 8 + 16 units form the five code bits. Every unit stays on SNS whether it is selected or not, so the feedback factor always counts the whole array.

**Fixed part.** In the capacitive mode both halves go to AGND while RSTD is high and to VSS while INT is high. Each half has an AGND pair of 2 um NMOS and 4 um PMOS, half of the 4/8 um pair that settles 2.8 pF at mid-rail at slow_cold, and a 1.25 um NMOS to VSS. The plate drives are NAND gates of the phases and the mode, so both modes pass through the same two gate delays from RSTD and INT.

**Code bits.** A bit's AGND switch is closed in reset or while the bit is clear, and its VSS switch only in integrate with the bit set. The switches follow CODE only through gates that RSTD and INT hold, so a CODE change in reset moves no charge. Bits 0 to 2 use minimum plate switches (0.3 um NMOS and 0.6 um PMOS to AGND, 0.3 um NMOS to VSS), bit 3 twice that for the AGND pair and 0.4 um to VSS, and bit 4 four times that for the AGND pair and 0.8 um to VSS.

**EXC.** EXC sits on AGND through a 4/8 um CMOS pair in reset and goes to VDD through a 4 um PMOS in integrate, so the 3.2 pF sensor settles in a few ns through about 1 kohm. In bridge mode EXC stays on AGND.

**Figures.** The 17-code sweep gives a code step of -2.11, -2.04 and -2.59 % at tt, slow_cold and fast_hot, a smallest step of 0.978, 0.974 and 0.964 LSB, and an INL of 0.017 % at tt (`.ci/run` of 554df1c, extracted core). CODE may change only while CLK is high, at least 100 ns after its rise. A change 100 ns after the rise moves the held sample by 0.5 uV at tt (code_change_hold, `make signoff` on 3fff70e).

gc_sample_hold
--------------

gc_sample_hold is a flip-around (bottom-plate) sample-and-hold on a 4 pF cap_cmim Ch, with a two-stage Miller buffer whose NMOS input pair compares X, the buffer side of Ch, with AGNDQ. It also carries the reset-phase load on its input VIN, which is VINT.

**Operation.** In integrate the input switch joins Ch's driven plate P to VIN, and the loop-closing T-switch (on SHE) joins X to VOUT_FB, so the buffer holds X at AGNDQ plus its offset while Ch follows VINT. At the CLK rise SHE falls first, which isolates X and samples. After INT falls, RST joins P to VOUT_FB, so VOUT takes the sampled level with the buffer's offset cancelled and holds it while CLK is high. Ch loads the integrator only in integrate, where the extra load lowers the noise sampled at the SHE fall without touching the reset loop's phase margin. The input and flip-around switches are 2/4 um CMOS pairs, 0.5 um long.

**Buffer bias.** IB_SH's 10 uA enters a 6/1 um PMOS diode at gm/ID about 9, which keeps IB_SH at 0.54 V or more for the sink. Its mirrors give 5 uA into the NMOS diode NB (6/4 um, long because short NMOS devices have poor output resistance here), 2.5 uA into the cascode bias diode NC and 2.5 uA into the sink's own diode NS (9/4 um, one finger of the sink at the same current density). NC returns its current into the tail, so the cascode gate tracks the pair's source over corners and AGNDQ. It is narrow and long (0.5/4 um) to sit about 0.2 V above the cascodes' VGS, which keeps the pair in saturation.

**First stage.** The 12/4 um tail carries 12.5 uA, of which 2.5 uA is NC's. The 4/1 um pair runs at 5 uA a side, gm/ID about 17, under 4/1 um NMOS cascodes at gm/ID about 15. The cascodes are needed for 66 dB, because the NMOS gm/gds is only about 30 here. The PMOS mirror is 12/3 um at gm/ID about 9, long because its output resistance sets the first stage's gain once the cascodes have headroom.

**Second stage.** The output PMOS is 32/0.5 um in four 8 um fingers at 20 uA and gm/ID about 18, short for a high output pole into the ADC's 2 pF. The kit's model gives one 32 um finger at this length about 0.14 V more VSG than the same device in 8 um fingers, which would push N1 down onto the cascodes. The sink is two 27/4 um halves, each three times the NS diode, at gm/ID about 17, so it keeps some output resistance at VOUT = 0.17 V at fast_hot. Miller compensation is 3 pF with an 8.9 kohm rppd (0.5/17 um) that puts the zero in the left half-plane.

**Loop-closing T-switch.** The switch from X to VOUT_FB is a T-switch of 0.3 um devices, wide enough that its pole with Ch stays far above the 4 MHz crossover at slow_cold (3/6 um on the VOUT_FB side, 3/3.6 um on the X side). The X-side PMOS is trimmed against the NMOS to cancel the injection at the SHE fall, which keeps the pedestal within 0.4 mV over corners. The middle node rests on AGND while open, so the X side sees almost no drain-source voltage, and AGND, not AGNDQ, takes the channel charge of the VOUT_FB-side half at the SHE fall. In power-down X is pulled to that middle node by a 0.5/1 um NMOS, long so that it adds no leakage to X while awake.

**Reset-phase load.** The held sample's noise is led by the OTA's own noise frozen on INM at the RST fall. In reset the OTA is a unity-gain follower into the 8.6 pF on INM, so the variance it freezes goes as its excess noise factor over the load on its output. The folds and the mirror carry most of that factor, and their gm can't come down, because the folds already sit at their saturation voltage and the slew budget fixes their current against the tail's. The reset loop therefore carries a larger load.

16 pF of cap_cmim (two 8 pF units) hangs on VINT through a 24/48 um CMOS switch driven by RSTD. Its plate rests on AGND through a small pair while RSTD is low, so each reset starts it from the same level. RSTD is high whenever RST is, so the reset loop always has the load. RST falls first and freezes INM with the load still on, and RSTD opens the switch td later, when INM is already isolated, so the switch's channel charge lands on the driven VINT. The switch is wide and short, because its thermal noise reaches the held sample through the loop (37 uV at VOUT at fast_hot, `signoff sim ... noise` on 554df1c). Past about 16 pF the INM-side reset switch's noise grows faster than the OTA's term falls.

With the load the noise bench gives 0.727, 0.739 and 0.762 fF at tt, slow_cold and fast_hot and 0.840 and 0.807 fF at the two hot crossings (`signoff sim ... noise` on 554df1c, extracted core, every device counted). Before the load the same benches gave 0.901, 0.854 and 0.951 fF and 1.045 and 1.008 fF. The reset loop's phase margin at fast_hot rose to 76.4 deg, with its crossover moving from 6.5 to 2.5 MHz. The load's kick and leakage were measured with runs outside CI (doc/design_review.rst). Its kick moves the held output by a static 37 uV, the same at every conversion, and the settle bench at fast_hot gives 23.0 uV (`.ci/run` of 554df1c) against 23.7 uV in a run without the load.

**Figures.** On the one-block bench the buffer has 67.4 dB at VOUT = 0.17 V and 68.9 dB at VDD - 0.2 V at fast_hot, at least 73 dB at tt and slow_cold, and 72 deg or more in its loops. In the macro the buffer's worse loop has 86.6, 89.2 and 81.0 deg at tt, slow_cold and fast_hot (`.ci/run` of 554df1c), and the hold loop 94.1 deg at tt and 86.1 deg at fast_hot (`make signoff` on 3fff70e). The held output settles into the ADC's 2 pF within 0.06, 0.05 and 0.47 uV (`.ci/run` of 554df1c).

gc_clockgen
-----------

gc_clockgen makes the non-overlapping phases RST, RSTD, INT and SHE and their complements from CLK. CLK enters a NOR3 with HOLD and the inverted BIAS_EN, so it stops at this first gate in power-down and under HOLD, and the phases then rest in reset. The gate's output IREQ is high while CLK is low.

At the CLK fall RST falls at once, RSTD falls td later, and INT rises tn after RSTD has fallen. At the CLK rise SHE falls at once, INT falls td later, and RST and RSTD rise tn after INT has fallen. SHE rises with INT. td and tn come from one delay cell, two 2 um-long inverters each loaded by a MOS gate, followed by two fast inverters. It gives about 5 ns at typical, still over 2 ns at ff and well under 30 ns at ss. Each phase and its complement come from 2.4/1.2 um drivers sized for about 60 fF of gates and wire. One output of each pair switches a stage ahead of the other, the complement for RST, RSTD and INT and the true phase for SHE.

gc_sequencer
------------

gc_sequencer is rtl/gc_sequencer.sv, synthesised onto the kit's standard cells by `make sequencer-netlist` into 14 logic cells and eight delay cells, and it runs at transistor level in every macro bench. EN rising turns BIAS_EN and AGND_EN on at once through OR gates, with no clock edge. The sequencer synchronises EN on a CLK fall and releases HOLD on the third CLK edge after it, which is always a rise, 3 to 5 us after EN. The first auto-zero then ends at the next fall, 4 to 6 us after EN, and READY rises at the CLK rise that ends that first integrate half, so the sample that READY marks holds a whole conversion. The first sample that READY marks is within 2 mV of settled 7.97 us after EN at every corner (startup bench, `.ci/run` of 554df1c), and in fact within 0.04 mV (`make signoff` on 3fff70e).

EN low is an asynchronous reset. It drops READY and BRIDGE_EN and raises HOLD at once, then AGND_EN falls after four kit delay cells and BIAS_EN after four more, so the order holds with CLK stopped.

CLK is not gated ahead of the sequencer, so its flip-flops keep clocking while EN is low. At tt the power-down current is 114 nA with CLK running and 45 nA with CLK stopped (`.ci/run` of 554df1c), far under the 1000 nA row.

The sequencer's own checks are the bench around the real-number model (seq_bench, 0 failures), the reset test (seq_reset, 0 unknown outputs) and the stock OpenROAD flow (0 route violations, 0.128 ns of worst slack) on a 60 um core.

Resistive half-bridge mode
--------------------------

The bridge mode reuses the fixed part of the reference array as the bridge's input capacitor. The sensor resistor Rs goes from BTOP to BRG and a reference resistor Rr from BRG to VSS. In bridge mode both halves of the fixed part sit on BRG in reset through CMOS pairs of 4 and 8 um. In integrate half A steps to VDD through a 2.5 um PMOS while half B steps to VSS. The bridge's charge therefore comes from the rails, and analog ground carries only the switched units' charge, as in the capacitive mode.

A short .op deck of the kit's devices gave 22 kohm for a 1/2 um CMOS pair at 0.6 V at slow_cold, so the BRG pairs are four times that size. At 5.5 kohm on a half's 1.4 pF they settle in 8 ns, far below the bridge's 130 ns. Half B's 1.25 um VSS switch also sinks the bridge's current (up to 86 uA at 14 kohm) while BRG_HOLD holds BRG at VSS.

BTOP is driven by an inverter whose 80 um PMOS in eight fingers has 31 ohm at slow_cold with the bridge's 27 uA, measured with the same .op deck. That is under the 44 ohm that keeps the bridge within 0.1 % of ratiometric. The 1 um NMOS pull-down only holds BTOP at VSS and carries no current.

The sequencer takes MODE on the first CLK fall after EN into BRIDGE_EN. In bridge mode it holds BRG at VSS (BRG_HOLD, through the BRG pairs and half B's VSS switch) until the next CLK rise, one period before HOLD's release. An open BRG pin then starts the first conversion at VSS, and its first sample clips at the bottom of the range, while a connected bridge has two half periods to recover.

The bridge benches read Rs of 15 to 34 kohm at code 0 and 27 to 60 kohm at code 16 with 5 pF on BRG (`.ci/run` of 554df1c, extracted core):

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - slow_cold
     - fast_hot
   * - gain against Cfix/Cf, worse window
     - -2.20 %
     - -2.20 %
     - -2.44 %
   * - linearity, share of the window's span
     - 0.014 %
     - 0.015 %
     - 0.018 %
   * - settling at the window ends
     - 49.2 uV
     - 55.4 uV
     - 82.6 uV
   * - BRG kick left at the end of reset
     - 53.6 uV
     - 71.3 uV
     - 40.3 uV
   * - noise at Rs = Rr = 22 kohm
     - 11.0 ohm
     - 10.2 ohm
     - 12.8 ohm

**Power-down current.** The bridge mode raised the power-down current at fast_hot from 1364 nA (`make signoff` on 3fff70e) to 1960 nA (`.ci/run` of 3ce17d1), and at tt from 92 to 113 nA. A one-device .op of BTOP's 80 um PMOS, off, gives 413 nA at ff, 100 C and 2.8 nA at tt. The gating in gc_refarray and the five added sequencer cells leak the rest. The stretch row allows 10 uA and the typical row 1 uA, so we kept the short channel that the 44 ohm budget asks for.

**Leakage onto BRG.** Leakage onto BRG is a static error, not a settling one. In the bridge_settle runs BRG's settled level at the end of the lengthened reset half sits 0.15 mV above the ideal divider of BTOP at the code-16 window end at fast_hot (68 kohm, 16.6 kohm source). That is about 9 nA from the off rail and AGND switches of the plates into BRG, and under 1 nA at the code-0 end. It amounts to 44 ohm of Rs at 68 kohm, and the gain and offset rows carry it. At tt and slow_cold the same comparison of the reset and integrate levels gives under 0.1 nA.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the noise of one held sample is estimated from .noise runs of each frozen state.

SNS is isolated from the RST fall on, because every other connection to it is a capacitor. The charge on that node therefore freezes at the RST fall, with the plates still on AGND, and the held output is that charge over Cf plus the voltages that the rails and analog ground later force on the plates. The plates' noise after the RST fall does not count, because the plates are then driven from VSS, VDD or AGND, which is the usual bottom-plate sampling argument. The noise budget froze each plate's noise at the RSTD fall instead. A .noise of that state (RST open, RSTD closed) gave 83 uV at VOUT for the plates against 59 uV for the frozen charge, so the budget's reading is the more pessimistic of the two.

benches/noise.sp drives the phases of gibbous_cap_path from static levels, because the state between the RST and RSTD falls exists only for td and no static CLK level reaches it. It computes five terms, each in volts at VOUT, from each device's integrated contribution:

.. list-table::
   :header-rows: 1

   * - term
     - state
     - output of the .noise
     - blocks counted
     - from
   * - reset_ota
     - reset
     - charge on SNS over Cf (a noiseless B source)
     - gc_integrator, gc_bias, gc_sample_hold
     - 100 kHz
   * - reset_switches
     - reset
     - the same charge
     - gc_refarray
     - 1 Hz
   * - ground
     - reset
     - AGNDQ plus (Cs + Cref)/Cf times AGND
     - gc_agnd, gc_bias, gc_integrator
     - 1 Hz
   * - sample
     - integrate
     - hold capacitor, P against X
     - all five analog blocks
     - 100 kHz
   * - hold
     - reset
     - VOUT
     - gc_sample_hold, gc_bias
     - 100 kHz

The OTA and hold-buffer terms start at 100 kHz because the auto-zero and the flip-around hold difference their slower noise. Analog ground and the switch charge are differenced by nothing, so they start at 1 Hz, the slowest sample interval being 1 s. The ground term treats analog ground's noise as frozen once, with the gains of a slow error, which is an approximation above the sampling rate. A block that another term holds is named as held, and any other source above 1 % of a term's counted power stops the estimate. The noise is referred to the input with the charge gain that the bench measures. In bridge mode the bridge's own resistors count in the reset term with the array's switches.

The method was checked on a kit rppd resistor sampling onto a 1 pF cap_cmim through a kit switch (benches/ktc.sp, row noise_method). It gave 65.6 uV at tt against 64.4 uV of kT/C, +1.9 %, and +1.6 % and +1.7 % at slow_cold and fast_hot (`signoff sim ... ktc`, schematic).

With every device counted the estimate gives 0.727, 0.739 and 0.762 fF at tt, slow_cold and fast_hot (`.ci/run` of 554df1c). At fast_hot the reset term is 313 uV at VOUT, of which gc_bias is 36 uV, and the reset-phase load's switch gives 37 uV at VOUT (`signoff sim ... noise` on 554df1c). With the core extracted the breakdown file lists the core's transistors finger by finger, as Magic names them, so a schematic run is the one to read for device names.

Failures and fixes
------------------

Each failure met while the blocks were brought up is listed here with its cause and its fix.

Clock generator delay cell
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut of the delay cell had three inverting stages, so the delayed copy of a phase came out inverted. Four stages, two slow and two fast, fixed it.

Reset switch leakage
~~~~~~~~~~~~~~~~~~~~

With 8/0.5 um reset switches the gate leakage of the closed dummies put 0.32 nA into INM at fast_hot. Shorter 0.35 um switches brought it to 0.13 nA, at 3.7 kohm at slow_cold for the switch of that time. The FB-side half was made three times wider in the noise trials below, and the whole T-switch has 2.3 kohm at slow_cold.

OTA gain over the output range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The single-stage folded cascode of the first cut gave 66.5 dB at mid-rail at slow_cold. At the ends of the 0.17 V to VDD - 0.20 V range it fell to 43 dB at slow_cold and 28 dB at fast_hot, because the stacked output devices have about 0.1 V each there (benches/blocks/gc_integrator_tb.sp).

Three attempts were run in a scratch copy of that bench at tt and on copies set to slow_cold and fast_hot. A block-level stand-in for the macro's reset_ota noise term (the reset state, INM charge over Cf, 100 kHz to 10 GHz) gave 314 uV at tt and 417 uV at fast_hot on the cell of that time, against 304 and 420 uV in the macro. Neither those benches nor the attempts' cells are kept. Gains below are the worst over 0.17 V to VDD - 0.2 V at tt, slow_cold and fast_hot. The cell of that time had 37.7, 43.3 and 28.4 dB, reset-loop margins of 70.9, 72.9 and 64.8 deg, and about 80 uA. The cell as built since the output-branch work has 36.5, 41.2 and 30.8 dB at the range ends.

1. Resizing and re-biasing. The fold sources were biased from a cascoded replica at their own drain voltage, with the tail at L = 2 um, the folds at 200/2 um and the NMOS mirror at 40/4 um. The current left in the output stack came nearer its 5 uA (1.1 uA at fast_hot in the cell of that time, 9.3 uA in the cell as built). But the gains were 38.9, 42.1 and 31.2 dB, the mid-rail gain fell by 4 dB, and the reset loop fell to 60.6 deg at fast_hot. With about 0.2 V for two weak-inversion devices at 100 C, no sizing of this stack reaches 66 dB. Rejected.
2. Gain-boosted cascodes. A PMOS-pair booster went on the NMOS cascode and a small folded booster on the PMOS cascode, the PMOS cascode became 80/1 um, and the folds were biased from a reference that copies half the tail current plus a fixed share. It gave 78.1, 82.0 and 66.3 dB with unchanged conversion errors. But the reset loop had 59.2, 58.8 and 52.7 deg, and the reset noise rose by about 70 % (546 and 706 uV at tt and fast_hot, mostly from the new fold reference and the NMOS booster), which would take the 1 fF noise row over its limit at fast_hot. It also added 21 transistors and 13 to 20 uA. Rejected.
3. Two stages. A five-transistor first stage, a 20 uA class-A PMOS output stage and 3 pF of Miller capacitance with a zero resistor gave only 50.1, 52.2 and 44.3 dB. The reset loop had 2 to 10 deg, because the low-impedance output makes the switch resistance into the 8.5 pF on INM a separate pole. Rejected.

The fast_hot conversion error of about 0.5 mV on the block bench was the same for every version. It is INM leakage integrating over the bench's 4 us window, not gain. The gain at the range ends stays listed in signoff/pending as integrator_gain_range. A booster with slower, quieter loops is the route left open.

OTA output branch
~~~~~~~~~~~~~~~~~

The first cut left almost no current in the output branch at fast_hot. Read from the fast_hot settle waveform of the extracted core, the 1 um tail carried 47.8 uA instead of 40 uA, because its diode sits at about 0.25 V of VGS while the tail's drain is at 0.44 V. Each fold source gave 25 uA, so the cascodes carried 0.9 to 1.2 uA against the 5 uA designed and the slew current was about 2 uA. Code 0 after code 16 fell at 0.61 V/us into the 3 pF hold capacitor of that time and Cf, and the cut-off side's fold node collapsed from 1.05 to 0.53 V.

benches/blocks/gc_integrator_tb.sp was extended to print each budget. It sweeps the output open-loop from 0.17 V to VDD - 0.2 V for the cascode currents, holds the output at each level with the inputs 0.1 V apart for the slew current, and reads the tail current over the drain voltages that the same imbalance gives it. The noise limit of 1 fF applies as well. Each attempt below was run with `python3 -m gibbous.blockbench gc_integrator CORNER` (schematic) and, where named, the macro's noise bench.

1. Folds at 30 uA, cascodes and mirror at 10 uA at the same current density, and the 40 uA tail biased behind a replica of one pair half (gate on AGNDQ), so that its reference would see the tail's own drain voltage. Slew current 14.6 uA at tt and 11.9 uA at fast_hot, tail 43.0 and 47.4 uA. The PMOS source feeding the tail reference sat at about 0.75 V of VSD against 0.15 V for the fold sources. At fast_hot the replica ran in triode (7.6 mV of VDS), because the reference's VGS (0.22 V) is below the tail node (0.44 V). Rejected.
2. As 1, with that PMOS source cascoded from the fold cascodes' bias, so that it sees the folds' VSD. The tail fell to 38.8 uA at tt but stayed at 1.52 times the fold current at fast_hot (slew 14.5 uA), because the replica still ran in triode. Rejected.
3. A plain diode again, with the tail and its diode at L = 2 um. The bias then starved itself at slow_cold (fold sources at 43 mV of VSD, 19.4 uA), because the fold cascodes' bias was mirrored from the tail reference, which then hung on that bias through its cascode. Mirroring it from the NMOS cascode's bias diode instead broke the loop. The slew current was 15.2 uA at fast_hot, too close to 15. Rejected.
4. Folds at 35 uA and cascodes and mirror at 15 uA. Every corner and crossing met the budgets (at least 11.4 uA per cascode, 23.7 uA of slew, tail moving at most 5.4 %, reset loop 68.4 deg or more). In the macro at fast_hot settling was 24 uV and the over-range recovery 17 uV (`signoff sim ... settle history`, extracted core). But the noise was 1.002 fF at fast_hot (`signoff sim ... noise`, extracted core), with the OTA's reset term up from 420 to 488 uV. Rejected.
5. Tail at 50 uA and folds at 40 uA, so that the fold-to-tail ratio falls from 0.875 to 0.8. This gave 1.005 fF (schematic). The sampled reset noise goes as kT times the capacitance on INM times an excess factor of the OTA, so a larger pair gm alone does not lower it. Only the ratio of the folds' and mirror's gm to the pair's does. A filter on the tail's gate (0.8 MHz), which keeps the reference branch's noise out of the reset loop's band, gave 0.977 fF. MOS filters, an NMOS in triode with an NMOS gate capacitor on the tail gate and a PMOS in triode ahead of the fold gates closed by their own gate capacitance, gave 0.952 fF (`signoff sim ... noise --corner fast_hot --schematic`). In the macro at the three corners (`signoff sim ... sweep settle history noise loop`, extracted core) the noise was 0.919, 0.874 and 0.943 fF, but two faults showed. The code step fell to -2.56 % at tt and -3.11 % at fast_hot, because with 15 uA in the cascodes the OTA's mid-range gain fell from 65 to 60 dB (the OTA alone gave -0.84 and -1.35 % on the one-block bench). And at slow_cold the settling figure rose to 472 uV and the INL to 0.57 %, because the filters' resistors were far larger than intended. A .op of each device at its bias gave 186 kohm at ss and 734 kohm at ff for the 0.5/20 um NMOS and 1.09 Mohm at ss for the 0.5/10 um PMOS, so the tail and fold currents crept for microseconds after the wake. Rejected.
6. As 5, with the cascodes at L = 4 um and twice the width. The OTA's step error at fast_hot only went from -1.35 to -1.07 %, because the fold sources and the mirror at about 0.1 V of VDS set the output resistance, and the reset loop fell to 36 deg. Rejected.
7. As 5, with the NMOS mirror at L = 4 um. The reset loop fell to 58 deg at fast_hot. Rejected.
8. Folds at 35 uA and the tail at 45 uA, so 12.5 uA stays in each cascode at balance. The OTA's step error at fast_hot is -1.13 %, the mid-range gain about 2 dB higher, and the fold-to-tail ratio 0.78. The filter resistors are a 0.5/4 um NMOS (40 to 44 kohm at every corner) and a 1/1 um PMOS (66 kohm at ss, 30 kohm at ff), which put the tail filter at 1.9 to 2.9 MHz and the fold filter near 1 MHz, with time constants under 0.35 us. Kept.
9. As 8, in the macro at the three corners (`signoff sim ... sweep settle history noise`, extracted core). Code step -2.06, -2.00 and -2.53 %, settling 12, 13 and 18 uV, over-range recovery 22, 33 and 24 uV, but noise 0.914, 0.872 and 0.974 fF, too close to 1 fF once the noise is referred with the measured Cf. The breakdown at fast_hot (schematic) put the fold filter's own PMOS resistor at 149 uV in the reset term, more than the IB_OTA diode's 113 uV that it filtered, because at a 1 MHz pole its kT/C lands inside the reset loop's band, and a lower pole would slow the wake again. Without that filter the noise was 0.972 fF (schematic). The integrate-phase term (259 uV) falls with the load that the hold capacitor puts on the OTA, and the OTA settles with room to spare, so the hold capacitor went from 3 to 4 pF. That gave 0.951 fF, settling 22 uV, an OTA loop of 67.7 deg and a buffer loop of 81.4 deg at fast_hot (schematic). Kept.

The same round moved the VSS Metal4 column between the INM and FB columns of the core, which took the INM-to-FB coupling from 21.3 to 16.1 fF (`signoff extract`), about +0.4 % on the code step. The kept OTA draws 97 uA at tt and 100 uA at fast_hot on the one-block bench, against 82 uA before, and its mid-range gain is 60 to 62 dB against 65 dB.

Code step with the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic first extracted about 29 fF from INM to FB in the drawn core, 2.4 % of Cf, while the reference array is still schematic. The code step fell from -0.11 % to -2.94 % at fast_hot (`signoff sim ... sweep --corner fast_hot`, extracted core). A Metal5 plane under the whole Cf array had put the TopMetal1 straps of INM over FB metal between the units. Narrow straps along the units' edges replaced it, which brought the coupling to 21.5 fF (`signoff extract`).

An extraction of copies of that core (commit 3f386f5) with one layer removed at a time, run outside the project, split what was left. About 8.0 fF is Magic's sidewall rule for TopMetal1 over each unit's own Metal5 margin (0.33 fF a unit), which the kit's cap_cmim model already holds in its perimeter term, so it is counted twice. 5.5 fF is the TopMetal1 straps crossing the units' own Metal5 enclosure, 4.8 fF the INM and FB Metal4 columns side by side at 0.5 um for 49 um, and 1.7 fF fringe to neighbouring units. It is not the fringe of each unit's top plate. With a VSS column between the INM and FB columns `signoff extract` gives 16.1 fF.

Core layout rules
~~~~~~~~~~~~~~~~~

* The core's AGND port reaches a single Metal3 track, so its Metal4 column was 0.5 um long against its 0.6 um pin, and KLayout's DRC flagged Pin.f_M4. Every column is at least 1 um long.
* With the VSS column between the INM and FB columns, the INM wire out of the Cf array ran 0.1 um from a VSS track in the bottom channel (M3.b). The height of that wire is chosen clear of the VSS tracks as well as the INM and FB ones.

Analog-ground noise
~~~~~~~~~~~~~~~~~~~

The first gc_agnd put 53 to 69 uV rms on AGND, mostly between 1 and 10 MHz, on its one-block schematic bench. The follower, not the divider, set it. At VOUT that was about 0.3 mV against the 0.15 mV budgeted for all of analog ground.

Below the loop bandwidth the follower's noise goes as kT over its compensation capacitor, and above it as kT over the decoupling, so both grew. Compensation went from 5 to 120 pF, decoupling from 20 to 101 pF and the AGNDQ filter from 26 to 80 pF. On the one-block bench (benches/blocks/gc_agnd_tb.sp, .noise from 1 Hz to 1 GHz, schematic) AGND went from 58.0 to 16.0 uV at tt (52.8 to 14.6 at slow_cold, 69.3 to 18.7 at fast_hot) and AGNDQ from 12.6 to 7.3 uV at tt. The rework added about 0.17 mm2 of cap_cmim. Failures met on the way:

* A larger compensation capacitor alone stalled at 34 uV, because the output PMOS, the zero resistor and the NMOS sink set the noise above the loop bandwidth against the load. The sink became a 2.5 kohm rppd, the zero resistor fell to 0.4 kohm, and the decoupling grew.
* The NMOS sink carried the bias filter's noise onto AGND (19 uV from its 100 kohm resistor). The resistor sink removed that path.
* Wake-up took 4.5 to 5.4 us, because the first stage slewed 1.2 V across 120 pF from power-down. A transmission gate shorts O1 to AGND during the precharge.
* A slower bias filter (200 kohm, 5 pF) made the tail current creep after wake-up, which moved AGNDQ through the input gates for microseconds. It went back to 100 kohm and 2 pF.
* 80 pF on AGNDQ was too slow for 4 us behind 2 x 100 kohm. The divider became 2 x 25 kohm (24 uA) and the precharge divider 2 x 5 kohm.
* The precharge release left about 0.8 mV on AGNDQ through unbalanced end switches. The NMOS end switches of both dividers were resized.
* The tail NMOS leaked 262 nA at fast_hot with TAIL clamped to VDD in power-down. A short stack switch under the tail fixed it. The new O1 gate leaked 63 nA until it was made 0.5 um long, and its clamp was widened to 4 um so that 120 pF recharges before the sleep current is measured at slow_cold.
* The plate kick reached AGNDQ through the larger input-pair gates (64 uV). A 12 pF capacitor on TAIL and a smaller 144/3 um pair brought it to 14 to 20 uV.
* The .ac and .noise operating points needed gmin stepping, through the starved one-shot node TMR and the follower loop. The one-block bench gives .nodeset values for them.

Analog-ground precharge release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Switching the precharge divider at its ends alone kicked AGNDQ by about 2 mV at release, through the skew between the two end switches. One transmission gate at the mid node, opening about 1 ns before the end switches, removed the kick. With its far side resting on VSS that gate leaked 1.3 mV into AGNDQ at fast_hot, so its far side rests on AGND.

Analog-ground power-down leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wide divider switches leaked 820 nA at fast_hot in power-down. Lengthening the PMOS switches to 0.3 um brought it to 218 nA. In the cell both PMOS end switches are 0.5 um long.

Hold buffer gain
~~~~~~~~~~~~~~~~

Without cascodes on the input pair the buffer reached only 63 to 70 dB, because the NMOS gm/gds is about 30 even at 4 um. NMOS cascodes biased from the tail node fixed it, but at fast_hot the buffer still had 61 dB at VOUT = 0.17 V. Two attempts followed on the one-block schematic bench at the three corners. Doubling the width of the NB diode, the tail and the sink at the same current gave 65.3 dB, short of 66 dB. The second found that the kit's model gives the 32 um output PMOS as one finger at L = 0.5 um about 0.14 V more VSG than the same device in 8 um fingers, which pushed N1 down onto the cascodes. With that device in four fingers, the sink mirrored from its own diode at three times the width (gm/ID about 17), the mirror at 12/3 um and the zero resistor at about 8.9 kohm, the buffer reached the figures given under gc_sample_hold for 3 uA more.

In the macro at fast_hot (`signoff sim`, extracted core) the buffer loop then had 82.3 deg. The noise rose from 0.862 to 0.867 fF (hold term 133 to 142 uV, mostly from the larger zero resistor), settling from 842 to 862 uV and the power-down current from 1315 to 1329 nA. At slow_cold the buffer loop had 90.1 deg, and at tt the active current was 494 uA and the power-down current 84 nA.

Hold-loop probe
~~~~~~~~~~~~~~~

In hold the X node has no DC path, so the hold loop's operating point is undefined in an .ac run. The one-block bench sets SHE and SHEB to VDD/2 for that run only, so the T-switch conducts in the gigaohm range. In the macro's loop bench X is a test port of gibbous_cap_core, and a noiseless 1 Gohm from VOUT_FB to X gives it its DC path.

Noise trials
~~~~~~~~~~~~

The first noise bench gave 1.45 fF rms at tt. It froze the noise of SNS against AGND at the RST fall and multiplied it by Cin/Cf, so it counted the plate switches and analog ground with the OTA's gain and cut analog ground's slow noise at 100 kHz. The estimate was rebuilt as described under "Noise estimate".

With the blocks of that time and the rebuilt estimate, `signoff sim ... noise --corner tt` gave 0.85 fF (reset_ota 301, sample 253, hold 121, ground 88 and reset_switches 59 uV at VOUT, with gc_agnd already partly reworked). The ten largest devices at tt were the OTA fold sources xmfold1 and xmfold2 (153 and 147 uV in reset_ota, 125 and 125 uV in sample), the input pair xmin1 and xmin2 (112 and 111 uV in reset_ota, 95 and 94 uV in sample), the tail bias xmptail (69 uV), the hold buffer's zero resistor xrz (58 uV), and the NMOS mirror xmn4 and xmn3 (54 and 53 uV). The OTA's excess noise, set by the fold sources in weak inversion, dominates both OTA terms.

Each trial below was run with `signoff sim signoff/gibbous_cap.toml BENCH --corner C` on the schematic, before the core was extracted, with the reworked gc_agnd.

1. Twice the OTA current (every OTA branch doubled in width) and 2.5 pF of cap_cmim on the OTA output gave 0.77 fF at tt, 0.74 fF at slow_cold and 0.94 fF at fast_hot. The reset term barely moved (290 uV), and the OTA's reset-loop phase margin fell to 57.2 deg at tt, because the load and the doubled drains put a pole with the reset switch's resistance close to the faster crossover. Rejected.
2. As 1, with the output-side half of the reset T-switch three times wider. Its injection and leakage land on the driven output, so it costs no accuracy. The reset loop had 60.4 deg at tt but 58.9 deg at fast_hot in the macro loop bench, and about 55 deg in the core's own bench. Rejected.
3. Twice the OTA current without the output load, and a 3 pF hold capacitor, which loads the OTA only in integrate. This gave 0.82 fF at tt and 1.00 fF at fast_hot, the reset term rose to 503 uV at fast_hot, and the core's bench gave 54.3 deg. Rejected.
4. The OTA at its first-cut current, the wider output-side switch half from 2 and the 3 pF hold capacitor from 3. This gave 0.771 fF at tt, 0.755 fF at slow_cold and 0.860 fF at fast_hot, an OTA loop of 77.3 deg at tt and 67.2 deg at fast_hot in the macro and 70.6 deg in the core's bench at tt, and settling of 173 uV at slow_cold. Kept. It met the 1 fF row at every corner but not the aim of 0.8 fF on the schematic at fast_hot, where the OTA's reset term (420 uV) left thin margin for the layout.
5. The input pair four times wider (160/1 um, gm/ID nearer 25) gave 0.698 fF at tt but 0.883 fF at fast_hot, where the larger gate capacitance on SNS raised the reset term to 440 uV. The reset loop had 70.8 deg at tt and 68.2 deg at fast_hot, and settling was 138 uV at slow_cold (schematic). Rejected, because it is worse at the binding corner.

After trial 4, `signoff sim ... noise --corner tt --schematic` gave 0.772 fF (reset_ota 304, sample 175, hold 120, ground 88 and reset_switches 59 uV at VOUT), and 0.770 fF with the core extracted. The ten largest devices were xmfold1 and xmfold2 in reset_ota (155 and 148 uV), xmin1 and xmin2 in reset_ota (113 and 112 uV), xmfold2 and xmfold1 in sample (89 and 88 uV), the tail bias xmptail (72 uV), xmin1 and xmin2 in sample (68 and 68 uV), and the hold buffer's zero resistor xrz (57 uV).

Noise at the hot crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the output branch carrying its designed current, the noise at the two hot crossings rose above 1 fF, to 1.045 fF at ff, 100 C, 1.14 V with bcs passives and 1.008 fF at ff, 100 C, 1.26 V with wcs passives (`signoff sim crossings/gibbous_cap.toml noise`, extracted core), against 0.920 and 0.910 fF before. The lower supply and the low Cf both shrink the output per fF there, while the OTA's sampled noise is the same as at fast_hot. Two trials on the schematic at ff, 100 C, 1.14 V started from 1.048 fF:

1. An 80/10 um PMOS gate capacitor from IB_OTA to VDD, which moves the IB_OTA diode's pole from about 6 MHz towards 1.5 MHz without a resistor's noise, gave 1.040 fF. The diode's correlated noise in the folds was only part of what the filter removed. Not kept.
2. As 1, with a 5 pF hold capacitor, gave 1.024 fF. Not kept, because it still missed and cost another 1 pF of MIM and integrate bandwidth.

Without a load in the reset loop the locked corners kept 5 % of margin (0.951 fF at fast_hot) and the crossings missed. The reset-phase load in gc_sample_hold closes both. A MOS filter on IB_OTA was not added, because with the load gc_bias is only 36 uV of the 313 uV reset term at fast_hot.

Bridge offset sample stopping at a CLK edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first `.ci/run` with the load stopped on one of the 30 mismatch samples of the bridge offset bench at tt, with 'timestep too small' at the bench's IREF node 1 ns after a CLK edge. A 1 pF pin capacitance there moved the stop to another sample and to the CLK node, and 100 fF on CLK moved it again. Each sample's deck converged with either a 1 ns step limit or a 1 Tohm shunt on every node (`.option rshunt`), and both gave 30 of 30 samples. The bench keeps the pin capacitances and the 1 ns step limit, which adds no element to the circuit, and gives 3.48 mV (`signoff sim ... bridge_offset --corner tt`).

Loop operating point with the reset-phase load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the load in, the loop bench's reset-state operating point failed at slow_cold and at both ss crossings ("Transient op failed, timestep too small" after gmin and source stepping), while the integrate states converged. A guess for the load's node alone did not help. Guesses at VDD/2 for SNS, VOUT, VOUT_FB, X and the hold capacitor's plate P, beside those for the load and for analog ground, made it converge at every corner. The solutions at the corners that converged before did not move (76.49 deg at ff, 100 C, 1.14 V in both runs).

Code change at the CLK rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With CODE going from 0 to 16 at the CLK rise itself, the held sample moved by 3.1 mV at tt on the first whole-macro schematic, and by 1.0 mV after the hold capacitor grew to 3 pF. A change 100 ns after the rise moved it by 0.3 uV (0.1 uV with 3 pF), so the timing rule stands, and benches/code_timing.sp keeps the allowed case as a row.

Sequencer flow and testbenches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* The delay cells were first instantiated as `cell`, which Icarus takes as a keyword. They are called `stage`.
* Icarus's `$isunknown` reported known outputs as unknown, so the testbenches test the reduction XOR against `1'bx` instead.
* EN set low in its declaration is no event at time 0, so flops that wait on its edge stayed unknown. The testbenches drive EN low with a nonblocking assignment at time 0.
* The kit's model of the delay cell has no delay, so the testbenches annotate each of the eight stages from an SDF file with the Liberty figures.
* OpenROAD's Verilog reader stopped on `dont_touch = "true"`. The attribute is given without a value.
* The power grid skips cells marked do-not-touch, which left the delay cells unpowered. The flow clears the mark before the grid and sets it again after, checking that each stage has VDD and VSS.
* A 40 um core left no room for the TopMetal1 straps (PDN-0185). The core is 60 um.

Sequencer mode capture
~~~~~~~~~~~~~~~~~~~~~~

The first mode flop was reset by EN low and took MODE only while enable_seen was low. An EN rise inside the flops' recovery time could release enable_seen one fall ahead of the mode flop, which then never took MODE, so that wake-up ran in the capacitive mode without any sign. The mode flop has no reset and takes MODE on every fall until enable_seen is set, the setting fall included, and BRIDGE_EN is its output gated by enable_seen, so EN low still clears it at once. seq_bench gives 0 failures, the reset test 0 unknown outputs (the gated output is known although the flop is not), and the flow 0 violations with 0.128 ns of slack.

Floating IREF node in power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup bench's operating point failed at slow_cold ('timestep too small', trouble with node irefm). In power-down gc_bias opens the IREF path, which left the bench's tanh-limited current source almost floating. The benches put a 1 Gohm bench resistor beside that source.

Power-down current of the sequencer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power-down current at tt with CLK running rose from 28 to 84 nA, 52 nA of it from the sequencer's flip-flops, which keep clocking while EN is low. It is far under the 1000 nA row, so CLK is not gated ahead of the sequencer.

Settling after the HOLD release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling row at fast_hot rose from 247 to 842 uV (CI run of 3f390d8), still under 1000 uV. The cause was read from that run's fast_hot settle deck, run again with more nodes saved. The bench's first short code-0 conversion had followed two wake conversions at code 0 and became the first after HOLD is released. Its 3 pF hold capacitor, which joins VINT in integrate, still held the analog-ground level, so the OTA slewed it from 0.63 V down to 0.24 V, where its gain falls (integrator_gain_range), instead of starting from the last sample. One microsecond into integrate the first conversion was 0.61 mV short of the second at the same code, and the 5 us reference integrate added about 0.29 mV of INM leakage ramp (about 80 uV/us at 100 C). A code change from 16 to 0 between conversions starts from a similar state, so the figure stood as the row's worst case. The bench was changed later, as described under "Settling figure that depended on the start".

Benches starting awake
~~~~~~~~~~~~~~~~~~~~~~

Benches that started with EN high at t = 0 made ngspice find an operating point with every block awake, which failed at slow_cold. Those benches were changed to raise EN over 2 ns from a power-down operating point.

Power-down operating point at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of 6b8afcf failed after the buffer gained its sink diode, because the power-down operating point of the sweep and startup benches failed at slow_cold ('timestep too small'), as the model deck's had under the bit-4 fault. Every transient macro bench starts unpowered instead, as the supply bench already did. VDD and the bench's IREF supply rise from 0 V in 1 ns, so the operating point is all zeros, and EN rises 20 ns later with the sequencer in reset. The CLK fall at 1 us still samples EN, so the wake timing is unchanged. `signoff sim` of sweep, startup, settle and code_timing at slow_cold then converged without stepping, and the startup time stayed at 7.97 us.

Settling figure that depended on the start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Starting unpowered moved the settling figure at fast_hot from 862 to 431 uV, because the bench's first code-0 conversion follows the wake and its hold capacitor's starting charge had changed. The figure depended on a start-up state, so the settle bench also reads code 0 at 500 kHz right after code 16, where the hold capacitor starts from the code-16 level, and the row takes the worst of the three. That case gave 956 uV at fast_hot against 1000 uV, 44 uV to spare (169 uV at tt and 147 uV at slow_cold). About 0.3 mV of it was the INM leakage ramp in the 5 us reference integrate, and the rest the integrate loop's settling at 0.24 V, where the OTA's gain is low.

Settle bench mixing two histories
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settle bench of that time compared a conversion with a different one 18 us earlier, after a 5 us hold, so its figure mixed two histories, and about 303 uV of its 956 uV at fast_hot was INM leakage in the 5 us reference integrate. The bench lengthens the read conversion's own integrate half to 10 us instead. VINT at the nominal CLK rise is the 500 kS/s value, because the run is the same up to that instant. The settled value is the line fitted to VINT from 6 us into the half, taken back to that instant, and its slope times Cf is printed as the INM leakage. A fit from 3 us still caught a 0.9 us tail of analog ground and read the leakage at tt 20 times too high.

Kink in the bench's IREF source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bench current source into IREF limited its compliance with max(), whose kink stopped one of the 30 offset mismatch samples with 'timestep too small' at the source node. A plain tanh of the headroom is smooth, and the 30 samples then ran.

Hard B source in the over-range bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The over-range bench first gated its extra sensor capacitance with a hard B source, and the transient stopped with 'timestep too small'. A 1 kohm in series with the source fixed it.

Loop bench operating points at the range ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench's range-end operating points failed at slow_cold ('timestep too small') until a .nodeset that follows each configuration's target level was added. The 1 Gohm DC path across Cf became 20 Mohm with a bench DC source, because 0.13 nA of INM leakage at fast_hot would have moved a 1 Gohm operating point by 0.13 V. The one-block integrator bench's integrate loop uses 20 Mohm for the same reason.

Model settling fit and INM leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's first settling fit at fast_hot compared the sample with the value 4 us later, which includes INM leakage, and found no exponential. The settled value is taken back along the leakage ramp.

ngspice exit status
~~~~~~~~~~~~~~~~~~~

ngspice exits 0 after an error in a control block, so the model bench fails on any `Error` line in a log.

Bit-4 fault at the power-down operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted fault bit4_extra_unit crashed the model bench's macro deck at slow_cold, because the power-down operating point failed at the IREF node although the clean circuit converged. A .nodeset at VDD on that node let the faulted run finish (model code step +4.05 %, caught by model_code_step), but the clean run then failed at slow_cold in the same way, and the .nodeset was taken out again. The extra unit is a capacitor and changes nothing at DC, but it reorders the matrix, and the power-down operating point, where most nodes are held only by off devices, converged or failed on such small changes (the clean run needed dynamic gmin stepping). The macro deck was changed to start unpowered, with VDD and the bench's IREF supply ramping from 0 V in the first microsecond, EN low, and CLK, EN and CODE starting one CLK period later. Its operating point is all zeros. `signoff sim signoff/gibbous_cap.toml model` then converged without gmin or source stepping at all three corners, with and without the fault. The clean model code step was -1.99 % at tt, -2.00 % at slow_cold and -2.44 % at fast_hot. With the fault patch applied to a copy it was +4.14 %, +4.05 % and +3.66 %, so model_code_step catches the fault. The macro deck later took the benches' simpler start (VDD up in 1 ns, EN 20 ns later), and the same six runs gave the same code steps, again without stepping. model_gain at fast_hot moved from -0.04 to -0.14 %, because the code-0 conversion that the deck compares is the first after the wake, whose settling follows the hold capacitor's starting charge.

Bit-4 fault crash with 17 codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the macro deck reading all 17 codes, the bit-4 fault stopped the faulted run at fast_hot with 'timestep too small' at the bench's IREF node, so the row failed by a crash, which is no catch. The deck holds the time step to 1 ns. The clean readings moved by under 8 uV, and the deck costs about 40 % more CPU.

Settling deck's starting level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling deck first started the hold capacitor at the other code's level (code 16 before code 0), the settle bench's worst case. At fast_hot that fitted a 227 ns settling constant and took model_gain to -1.19 % and the code-8 error to 3.2 mV, because the model's one settling parameter scales with the step while that kick does not. The deck starts it at the neighbouring code's level, as in the sweep that the model is compared with (91 to 125 ns).

Model offset read too early
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's offset was read 14 ns after the RST fall, where VINT still moves with the reset switch's charge (-3.36 mV against +0.63 mV settled). It is taken from the settled outputs.

Model bench time-out
~~~~~~~~~~~~~~~~~~~~

The model bench took up to 9 minutes a corner with other runs beside it, close to its 10 minute time-out and the script's own 600 s wait for each macro deck. The configuration triples every time-out (patience = 3), and the script waits 1500 s.

Bridge deck reading Rs late
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bridge deck read each conversion's Rs at its held-sample instant, by which time the next conversion's Rs was already set. This was found by reading the deck before its first run. The deck reads Rs at the conversion's integrate start.

Reference level of the BRG kick
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The BRG kick was first measured against BRG at the end of the lengthened integrate half. At fast_hot that gave -226 uV at the code-16 window end and -79 uV at the code-0 end (`signoff sim ... bridge_settle --corner fast_hot`), both of the same sign, which a decaying kick cannot give. With the plates off BRG the off BRG switches' leakage at 100 C moves BRG by about 13 nA times the bridge's 16.7 kohm, a level that the reset half never sees. The deck lengthens each read conversion's reset half to 5 us and takes BRG's settled level at its end, with the plates on it. That gave 73, 99 and 55 uV at tt, slow_cold and fast_hot with the code-16 window end at 68 kohm.

Cfix read as a vector
~~~~~~~~~~~~~~~~~~~~~

The bridge noise deck first printed Cfix with `$&`, which reads a vector, not a parameter. A DC source carrying the value is read after the last operating point instead.

Model deck stop at the HOLD release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the bridge mode's gating in gc_refarray and the larger sequencer, the model bench's 17-code macro deck stopped at slow_cold at the HOLD release (4.0009 us) with 'timestep too small' at the bench's IREF node, while the sweep bench, the same circuit without the 1 ns step limit, ran through. The node held only the bench source, a 1 Gohm path and the pin, so it was stiff. The model's macro decks put 1 pF on it, as a pin would have, and a copy of the failing deck then ran past that instant.

First whole run after the bridge mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole run after the bridge mode (`.ci/run` on 08eb263) failed two benches that had not been re-run by hand. The startup bench stopped at tt at the HOLD release (4.0007 us) with 'timestep too small' at the bench's IREF node, as the model deck had, and takes the same 1 pF there. The loop bench's operating point at slow_cold failed outright. Dynamic and true gmin stepping, source stepping and the transient fallback all failed, while tt and fast_hot converged directly. Removing the idle bridge or shrinking the BTOP PMOS did not help, and a .nodeset on IREF did not either. The guesses for analog ground's one-shot and follower that the model's block deck already gives gc_agnd made it converge directly, so the loop bench carries them.
Held output after a fast supply step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The psrr bench steps VDD by 20 mV in 100 ns at a conversion boundary while converting at code 8. The held sample after the step moved by 0.443 V/V at tt instead of the ratiometric 0.499 V/V, about 6 % of the step off (`signoff sim ... psrr --corner tt`). A copy of the deck that also saved AGND, AGNDQ and VINT showed where it comes from. AGND jumps 0.87 mV above its new level in the reset half that holds the step and settles over several microseconds, and AGNDQ creeps 35 uV over the next 3 us behind its filter. The integrated charge of the first conversion after the step (VINT at the end of integrate, against AGNDQ) moved from -1.04 mV to -1.92 mV, and the next conversion's to -1.42 mV, so the balance had not settled two conversions later. A slow supply change was not simulated. There is no fix yet. The datasheet gives the step figure at each corner, and a bench with longer settling after the step would give the DC rejection.

Planted patch after a comment change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comments of cells/gc_refarray.spice were rewritten without a change to any device, and tests/faults/bridge_half_on_agnd.patch, which carried the old comment lines as context, no longer applied (`git apply --check`). The patch now carries the new context with the same change. Every planted patch is checked with `git apply --check` after any edit to the file that it patches, comments included.

CI time
~~~~~~~

The `.ci/run` of a18a9af did not finish within the 7200 s that CI allows. The spec check took 4872 s on 8 cores, and the planted faults, which run after it, had taken 2810 s on 554df1c. The run folders of that spec check hold about 34,000 CPU seconds of ngspice, and 46 % of it went to the three mismatch benches: offset (30 samples of 7 us), gain_mc (30 of 11 us) and bridge_offset (30 of 7 us under a 1 ns step limit). The model bench's 17-code macro deck also ran under a 1 ns step limit, for about 21 minutes a corner, and the bit-3 and bit-4 faults run the model bench at all three corners each. A deck alone runs about 2.3 times faster than with all 8 cores busy, so running fewer at once gains nothing. The KLU solver (`.options klu`) saved 9 % on the offset deck and moved its figure by 4 uV, and a 100 ns supply ramp in place of 1 ns saved 8 %; neither was taken.

* The offset bench reads code 8 after the wake, as before, then codes 0 and 16, so one run of each sample gives both the offset and code_step_mismatch's code step, and gain_mc is gone. Over 30 samples at tt the offset is 5.70 mV (mean magnitude plus 3 sigma) and the worst code step -2.25 %, the same as the two benches gave (`signoff sim signoff/gibbous_cap.toml offset --corner tt`).
* The bridge offset bench takes a 1 Tohm shunt on every node (`.option rshunt=1e12`) in place of the 1 ns step limit, which converged all 30 samples in the earlier trial too. Over 30 samples it gives 3.43 mV against 3.48 mV.
* The model's macro decks take the 2 ns step of the sweep bench. The 1 ns limit dates from before the 1 pF on the bench's IREF node; with the bit-4 fault planted in a copy the 17-code deck now runs at fast_hot and slow_cold, and model_code_step reads +3.51 and +3.98 %, so the fault is still caught. Clean, model_gain (+0.023, -0.007 and -0.002 %) and model_code8 (0.55, 0.07 and 0.81 mV) are as before to the printed digit, and model_bridge_gain moved from +0.165 to +0.163 % at tt. With 11 simulations sharing the 8 cores the 17-code deck took 16 to 17 minutes a corner, against 21 minutes with a 1 ns step and 8 sharing.
* Reading only codes 0, 8 and 16 in the model's macro deck was tried and dropped: over three symmetric codes the least-squares slope is the chord from code 0 to code 16, so model_gain would again see bit 4 alone, which the design review's finding on model_gain rules out.
