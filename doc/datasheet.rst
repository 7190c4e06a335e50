gibbous-cap datasheet
=====================

gibbous-cap is a hard macro for IHP SG13G2 that reads a capacitive humidity sensor against an on-chip programmable reference and holds the result for the die's ADC. A switched-capacitor charge integrator auto-zeroes its OTA in the reset half of each 2 us conversion, then drives the sensor from analog ground up to VDD and the selected reference plates from analog ground down to VSS, so the net charge lands on a 1.2 pF feedback capacitor Cf. A flip-around sample-and-hold drives the result into the ADC's 2 pF during the next reset half.

::

    VOUT = AGND - (Cs - Cref) * AGND / Cf,   Cref = 2.8 pF + CODE * 50 fF,   AGND = VDD/2

One code step is 25 mV at 1.2 V, and a 3.2 pF sensor balances at code 8. The sensor and the reference are both driven from VDD/2, so the held output is ratiometric to VDD. A fast supply step still moves the next held samples by about 6 % of the step beyond the ratiometric change (the supply step rejection below), because analog ground and the charge balance settle over a few microseconds after it.

Block diagram
-------------

::

     IREF -> gc_bias -> IB_OTA, IB_AGND, IB_SH
     EN   -> gc_agnd  -> AGNDQ (reference of the OTA and S/H), AGND (plates and EXC)
     CLK  -> gc_clockgen -> RST, RSTD, INT, SHE and complements
     CODE -> gc_refarray (28 + 28 + 31 units of 50 fF on SNS, EXC driver, BRG switches, BTOP driver)
     SNS  -> gc_integrator (folded-cascode OTA, Cf, reset T-switch) -> VINT
     VINT -> gc_sample_hold (flip-around on 4 pF, two-stage buffer, 16 pF reset-phase load) -> VOUT -> ADC 2 pF
     EN, CLK, MODE -> gc_sequencer -> BIAS_EN, AGND_EN, HOLD, READY, BRIDGE_EN, BRG_HOLD

The wake-up sequencer gc_sequencer (rtl/gc_sequencer.sv) is synthesised onto the kit's standard cells and runs at transistor level in the macro.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
   * - IREF
     - input
     - 10 uA reference current, sunk to VSS by a cascoded NMOS mirror and opened in power-down
   * - CLK
     - input
     - 500 kHz, high is reset and hold, low is integrate
   * - EN
     - input
     - enable, low is power-down and resets the sequencer. EN must be low while VDD comes up (see Timing)
   * - MODE
     - input
     - low for the capacitive sensor, high for the resistive half-bridge, taken at the first CLK fall after EN rises and ignored until the next wake-up
   * - CODE0..CODE4
     - input
     - reference code 0 to 16, which may change only while CLK is high, at least 100 ns after its rise
   * - EXC
     - output
     - sensor excitation, to one plate of the sensor
   * - SNS
     - input
     - the sensor's other plate, the integrator's virtual ground
   * - BTOP
     - output
     - top of the half-bridge, VDD through 31 ohm at most while awake in bridge mode, VSS otherwise
   * - BRG
     - input
     - midpoint of the half-bridge, 5 pF at most on the pin
   * - VOUT
     - output
     - held result, valid while CLK is high, sampled just before the CLK fall
   * - READY
     - output
     - high from the CLK rise that starts the first valid hold after EN, low in power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply
     - 1.14 to 1.26 V on sg13_lv devices
   * - temperature
     - 0 to 100 C
   * - clock
     - 500 kHz, 50 % duty cycle
   * - reference current
     - 10 uA into IREF
   * - sensor
     - 3.2 pF nominal between EXC and SNS, with 1 pF from SNS to VSS
   * - load
     - 2 pF on VOUT

Corners
-------

Every figure below is given at three corners, which the sign-off configuration defines. Minimum and maximum in the tables are taken over these three, and typical is tt.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - VDD
     - temperature
     - resistors, MIM and HBT
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.14 V
     - 0 C
     - wcs
   * - fast_hot
     - ff
     - 1.26 V
     - 100 C
     - bcs

doc/crossings.rst gives the sign-off rows at four corners that cross process, supply, temperature and the passives (ss at 0 C and 1.14 V with slow passives, ff at 100 C and 1.14 V with fast passives, and ss and ff against the opposite passives). They were run outside CI, and every row holds there.

Electrical characteristics
--------------------------

The integrator core is simulated as its Magic extraction and every other block as its schematic. Each row names the bench that made it and its run, either the `.ci/run` of the sign-off configuration or `make characterize`, which runs the benches behind the characteristics (startup, supply, psrr, timing, code_late and inputs) at the three corners. The noise is an estimate from .noise analyses of each frozen state, because ngspice has no periodic noise analysis.

The readable sensor range at a code is the sensor capacitance that keeps the held output inside the output range of 0.17 V to VDD - 0.2 V at every corner, from the held output at that code and the conversion gain. The other codes lie between, 50 fF apart. The code step, INL and DNL below are measured with the 3.2 pF sensor, whose held output stays between the code-0 and code-16 levels in the table. The output range is not linear toward its ends. There the OTA's open-loop gain falls, to 30.8 dB at fast_hot against 61.4 dB at mid-range on the one-block schematic bench (integrator_gain_range in signoff/pending), and the gain per code falls with it. A sensor near either end of its readable range therefore reads with a smaller step than the table gives. The supply step rejection comes from the psrr bench. It converts at code 8, steps the macro's VDD by 20 mV in 100 ns at a conversion boundary and back 4 us later, and compares the held sample between the steps with the mean of the samples before and after. The change is referred to the ratiometric one (VOUT/VDD per volt, which is 0.5 at balance), because the bench's 3.2 pF sensor does not follow the MIM corner while the reference does, so code 8 balances only at tt. The input levels are DC sweeps of the gates that each pin drives, with the other inputs at their awake levels.

.. include:: tables/electrical.rst

.. image:: held_output.png

.. image:: linearity.png

INL and DNL are taken against each corner's own best-fit line through the 17 codes, in units of its code step. The held-output plot comes from `signoff sim signoff/gibbous_cap.toml sweep` on 3ef3a4d at the three corners, whose code step errors, held outputs at codes 0 and 16 and INL equal the table's to the printed digit.

Timing
------

The clock is 500 kHz with a 50 % duty cycle. CLK high is the reset half of the integrator and the hold half of the sample-and-hold, and CLK low is integrate. VOUT holds the previous conversion while CLK is high. It settles a few hundred nanoseconds after the CLK rise and starts to move within about a nanosecond of the CLK fall, so the ADC should take it about 20 ns before the fall. CODE may change only while CLK is high, at least 100 ns after its rise. The benches tried changes 100 ns after the rise and 50 ns before the fall.

.. image:: timing.png

The diagram is the timing bench at tt: EN rises, READY marks the first valid hold, two more conversions alternate codes 0 and 16, and EN falls. The table gives the times that the timing and startup benches measure on the waveform at each corner.

.. include:: tables/timing.rst

EN must be low while VDD comes up and rise only once VDD is within 1.14 to 1.26 V. Only EN low resets the sequencer, so READY, the mode and the wake-up time hold only from such a rise. EN rising enables the bias and analog ground at once. The sequencer holds the clock generator in reset, synchronises EN on a CLK fall and releases the clock generator on the third CLK edge after it. READY rises at the CLK rise that ends the first integrate half after that, so the sample that READY marks holds a whole conversion. EN low drops READY and stops the clock generator at once, then turns analog ground off and after it the bias, through kit delay cells, so the order holds with CLK stopped.

Average current against duty cycle
----------------------------------

The macro can sleep between samples. For one sample per wake-up it draws the charge of the wake-up itself, from EN to READY, then converts until the ADC takes the sample that READY marks, 0.98 us after READY, and then sleeps at its power-down current for the rest of the interval. The wake-up charge is the integral of the VDD and IREF currents in the startup bench from EN to READY, at the EN phase against CLK that draws more. The converting tail uses the active current of the supply bench plus the 10 uA into IREF. The duty cycle is the time awake over the sample interval, and the top axis gives the sample interval at tt.

.. image:: supply_current.png

.. include:: tables/current.rst

Conversion gain and calibration
-------------------------------

The output moves by (VDD - AGND)/Cf for each farad of sensor change. Cf is a MIM capacitor, so this gain follows the kit's absolute MIM capacitance, while the 3.2 pF sensor does not. The reference step is one 50 fF MIM unit times AGND/Cf, so it tracks Cf. The model bench's block runs in the `.ci/run` of 554df1c (extracted Cf, schematic array) give:

.. list-table::
   :header-rows: 1

   * - corner
     - Cf
     - unit
     - gain against the sensor
     - reference step
   * - tt
     - 1.216 pF
     - 49.99 fF
     - 0.493 mV/fF
     - 24.7 mV
   * - slow_cold
     - 1.334 pF
     - 54.89 fF
     - 0.427 mV/fF
     - 23.5 mV
   * - fast_hot
     - 1.099 pF
     - 45.10 fF
     - 0.573 mV/fF
     - 25.9 mV

The host can therefore remove the Cf spread with two codes. It reads VOUT at two codes a and b on either side of balance, takes the step s = (V_b - V_a)/(b - a), and finds the balance code c = a + (VDD/2 - V_a)/s. The sensor is then (56 + c) reference units, whatever Cf is. For example, the sweep at tt in the same run holds V_a = 0.5501 V at code 6 and V_b = 0.6480 V at code 10, so s is 24.48 mV, c is 8.04 and the sensor is 64.04 units, 3.202 pF. What remains is the spread of the unit itself (the MIM corner, about 10 %) and the offset, whose 5.70 mV (mean magnitude plus 3 sigma) is about 0.23 of a unit.

Resistive half-bridge mode
--------------------------

With MODE high at the wake-up the macro reads a resistive half-bridge, for example a thermistor beside the humidity sensor, through the same integrator, reference array and sample-and-hold. The sensor resistor Rs goes from BTOP to BRG and a reference resistor Rr from BRG to VSS. In reset the 56 fixed reference units sit on BRG, and in integrate half of them step to VDD and half to VSS, while EXC rests on AGND and the selected reference units step from AGND to VSS as in the capacitive mode:

::

    VOUT = AGND + (Cfix / Cf) * (VBRG - VDD/2) + CODE * 50 fF * AGND / Cf
    VBRG = VDD * Rr / (Rs + Rr),   Cfix / Cf = 56 / 24 = 2.33

Both the bridge and the midpoint of the step are taken from the rails, so the reading is ratiometric to VDD, and the gain is a ratio of identical MIM units, which does not follow the MIM corner as the capacitive gain does. With Rr = 22 kohm a balanced bridge reads AGND at code 0, and near balance one ohm of Rs moves VOUT by 31.8 uV at 1.2 V (30.2 uV at 1.14 V, 33.4 uV at 1.26 V). Each code moves the window towards larger Rs, the direction in which a cold NTC thermistor moves. The windows below keep VOUT 0.1 V inside the output range, from 0.27 V to VDD - 0.3 V, at every supply:

.. list-table::
   :header-rows: 1

   * - code
     - Rs at 1.14 V
     - Rs at 1.2 V
     - Rs at 1.26 V
   * - 0
     - 14.6 to 34.8 kohm
     - 14.2 to 35.6 kohm
     - 13.9 to 36.3 kohm
   * - 4
     - 16.9 to 40.6 kohm
     - 16.5 to 41.5 kohm
     - 16.2 to 42.4 kohm
   * - 8
     - 19.5 to 47.7 kohm
     - 19.1 to 48.8 kohm
     - 18.7 to 49.9 kohm
   * - 12
     - 22.5 to 56.6 kohm
     - 22.0 to 58.0 kohm
     - 21.6 to 59.4 kohm
   * - 16
     - 26.0 to 60.0 kohm
     - 25.4 to 60.0 kohm
     - 24.9 to 60.0 kohm

The code-16 window ends at 60 kohm at every supply, inside the output range, because above it the kick that BRG keeps at the end of reset passes 0.1 mV with slow passives at 100 C (82.1 uV at 60 kohm and 109.0 uV at 68 kohm, doc/crossings.rst).

The bridge benches read Rs of 15, 18, 22, 27 and 34 kohm at code 0 and 27, 33, 40, 50 and 60 kohm at code 16, with 5 pF on BRG. The figures below come from the `.ci/run` of 554df1c, with the integrator core extracted and the other blocks on the schematic:

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - slow_cold
     - fast_hot
     - limit
   * - gain against Cfix/Cf, worse window
     - -2.20 %
     - -2.20 %
     - -2.44 %
     - within 3 %
   * - linearity, share of the window's span
     - 0.014 %
     - 0.015 %
     - 0.018 %
     - 0.5 % at tt
   * - settling at 500 kS/s, window ends
     - 49.2 uV
     - 55.4 uV
     - 82.6 uV
     - 1000 uV
   * - BRG kick left at the end of reset
     - 53.6 uV
     - 71.3 uV
     - 40.3 uV
     - 100 uV
   * - noise at Rs = Rr = 22 kohm, rms per sample
     - 11.0 ohm
     - 10.2 ohm
     - 12.8 ohm
     - 20 ohm
   * - wake-up to the first sample within 2 mV
     - 7.97 us
     - 7.97 us
     - 7.97 us
     - 10 us
   * - first READY sample with BRG open
     - 1.9 mV
     - 1.8 mV
     - 5.0 mV
     - under 0.2 V
   * - active current, bridge included
     - 536 uA
     - 493 uA
     - 587 uA
     - 1 mA at tt

In power-down BTOP sits at VSS, so the bridge draws nothing. The power-down current after a bridge read, with the bridge attached and MODE high, is 114 nA at tt (supply bench with bridge_mode = 1). The noise is a .noise estimate of each frozen state, as for the capacitive mode, with the bridge's own resistors counted. Their kT/C on the fixed plates and the 5 pF on BRG gives 45.9 uV at VOUT at tt (1.5 ohm), and the OTA's noise frozen at the auto-zero leads the total (238 of 343 uV at tt).

MODE is taken on the first CLK fall after EN rises and must be steady from EN's rise until that fall. A mode change takes effect only through a power-down. In bridge mode the sequencer holds BRG at VSS from that fall to the next CLK rise, one CLK period before HOLD is released. A connected bridge recovers from it before the first auto-zero, and an open BRG pin makes the first sample that READY marks clip at the bottom of the range, instead of reading as a balanced bridge. The pin may carry at most 5 pF: the fixed plates return to BRG at each reset with the previous conversion's charge, and a larger capacitor on a 17 kohm source leaves more of that kick at the sampling instant (with 5 pF and the code-16 window ending at 60 kohm the kick left at the sampling instant is 71.3 uV at slow_cold and 82.1 uV at ff, 100 C, 1.26 V with slow passives, against 100 uV).

.. image:: bridge_output.png

Sign-off rows
-------------

The specification's rows as the `.ci/run` of commit 554df1c on a fresh clone judged them, the two `signoff run`s that `make signoff` makes, with the sequencer at transistor level in the macro. It ended SIGNOFF PASS for both configurations. Rows marked tt are set at typical by the specification.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - slow_cold
     - fast_hot
     - limit
   * - code step error
     - -2.11 %
     - -2.04 %
     - -2.59 %
     - within 3 %
   * - smallest code step
     - 0.978 LSB
     - 0.974 LSB
     - 0.964 LSB
     - at least 0.5 LSB
   * - largest step deviation
     - 0.0013 LSB
     -
     -
     - 0.5 LSB at tt
   * - integral nonlinearity
     - 0.017 %
     -
     -
     - 0.5 % at tt (stretch)
   * - offset at balance, mean magnitude plus 3 sigma (30 samples)
     - 5.70 mV
     -
     -
     - 70 mV at tt
   * - settling at the end of integrate
     - 9.9 uV
     - 10.8 uV
     - 23.0 uV
     - 1000 uV
   * - first in-range conversion after an over-range one
     - 19.2 uV
     - 60.4 uV
     - 39.4 uV
     - 1000 uV
   * - leakage into INM
     - 0.0002 nA
     - 0.0016 nA
     - 0.130 nA
     - 0.25 nA
   * - held output settling into 2 pF
     - 0.06 uV
     - 0.05 uV
     - 0.47 uV
     - 1000 uV
   * - wake-up to the first sample within 2 mV
     - 7.97 us
     - 7.97 us
     - 7.97 us
     - 10 us
   * - input-referred noise per sample
     - 0.727 fF
     - 0.739 fF
     - 0.762 fF
     - 1 fF
   * - active supply current
     - 511 uA
     -
     - 560 uA
     - 1000 uA at tt
   * - power-down current, VDD plus IREF
     - 114 nA
     -
     - 1969 nA
     - 1000 nA at tt, 10000 nA at fast_hot (stretch)
   * - OTA loop phase margin
     - 79.3 deg
     - 83.4 deg
     - 76.4 deg
     - 60 deg
   * - analog-ground loop phase margin
     - 63.7 deg
     - 63.5 deg
     - 64.7 deg
     - 60 deg
   * - hold buffer loop phase margin
     - 86.6 deg
     - 89.2 deg
     - 81.0 deg
     - 60 deg
   * - drawn core loop phase margin (core alone)
     - 77.5 deg
     - 77.5 deg
     - 75.3 deg
     - 60 deg

The wake-up time is from EN to the first sample that READY marks, at the worse of two EN phases against CLK. The power-down current is the worse of CLK running and CLK stopped. At fast_hot about 413 nA of it is the off leakage of BTOP's 80 um PMOS. The settling figure is the worst of three conversions, code 0 after code 0, code 16 after code 0 and code 0 after code 16, each after two whole conversions at 500 kS/s and each against the same conversion with its integrate half lengthened and the INM leakage ramp removed. The real-number model's 17-code slope differs from the transistors' by +0.023 % at tt, -0.006 % at slow_cold and -0.002 % at fast_hot.

Area and layout
---------------

Only the integrator core is drawn so far. The other blocks are estimated from their schematics, with their MIM plates at the drawn array's pitch and their transistors at the routing factor of the drawn core. Analog ground's decoupling and filter capacitors hold most of the area.

.. include:: tables/area.rst

The integrator core (OTA, Cf and reset switch) measures 210.0 x 114.2 um. The input pair, the NMOS mirror and the fold sources are interdigitated with dummy fingers, a VSS column runs between the INM and FB columns, and the 24 Cf units sit in a ring of dummy units. The code step carries about -1.3 % because Magic finds 16.1 fF from INM to FB beyond the Cf units, which the schematic reference array lacks. About 8 fF of it is Magic's sidewall rule for TopMetal1 over each unit's own Metal5 margin, which the kit's cap_cmim model already holds, so a drawn array of the same units would cancel it in the ratio.

.. image:: gc_integrator_layout.png

`make characterize` and then `make datasheet` regenerate the tables under doc/tables/ and the plots from the last runs. The committed ones were made from the `.ci/run` of 554df1c and `make characterize` on 4c99945, with `python3 -m gibbous.datasheet --spec SPEC --characterize CHARACTERIZE --spec-name NAME --characterize-name NAME`.
