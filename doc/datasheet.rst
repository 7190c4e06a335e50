gibbous-cap datasheet
=====================

gibbous-cap is a hard macro for IHP SG13G2 that reads a capacitive humidity sensor against an on-chip programmable reference and holds the result for the die's ADC. A switched-capacitor charge integrator auto-zeroes its OTA in the reset half of each 2 us conversion, then drives the sensor from analog ground up to VDD and the selected reference plates from analog ground down to VSS, so the net charge lands on a 1.2 pF feedback capacitor Cf. A flip-around sample-and-hold drives the result into the ADC's 2 pF during the next reset half.

::

    VOUT = AGND - (Cs - Cref) * AGND / Cf,   Cref = 2.8 pF + CODE * 50 fF,   AGND = VDD/2

One code step is 25 mV at 1.2 V, and a 3.2 pF sensor balances at code 8. Because the sensor and the reference are both driven from VDD/2, a slow supply change cancels at balance.

Block diagram
-------------

::

     IREF -> gc_bias -> IB_OTA, IB_AGND, IB_SH
     EN   -> gc_agnd  -> AGNDQ (reference of the OTA and S/H), AGND (plates and EXC)
     CLK  -> gc_clockgen -> RST, RSTD, INT, SHE and complements
     CODE -> gc_refarray (56 + 31 units of 50 fF on SNS, EXC driver)
     SNS  -> gc_integrator (folded-cascode OTA, Cf, reset T-switch) -> VINT
     VINT -> gc_sample_hold (flip-around on 3 pF, two-stage buffer) -> VOUT -> ADC 2 pF
     EN, CLK -> gc_sequencer -> BIAS_EN, AGND_EN, HOLD, READY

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
     - 10 uA reference current; the path is opened in power-down
   * - CLK
     - input
     - 500 kHz; high is reset and hold, low is integrate
   * - EN
     - input
     - enable; low is power-down and resets the sequencer
   * - CODE0..CODE4
     - input
     - reference code 0 to 16; may change only while CLK is high, at least 100 ns after its rise
   * - EXC
     - output
     - sensor excitation, to one plate of the sensor
   * - SNS
     - input
     - the sensor's other plate, the integrator's virtual ground
   * - VOUT
     - output
     - held result, valid while CLK is high; sample it just before the CLK fall
   * - READY
     - output
     - high from the CLK rise that starts the first valid hold after EN; low in power-down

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

Results
-------

The figures below come from the `signoff run signoff/gibbous_cap.toml` of .ci/run on a clean clone of commit 3c41a3a, with the sequencer at transistor level in the macro. It ended SIGNOFF PASS for both configurations. The integrator core is simulated as its Magic extraction and every other block as its schematic. The noise is an estimate from .noise analyses of each frozen state, because ngspice has no periodic noise analysis. Rows marked tt are set at typical by the specification.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - slow_cold
     - fast_hot
     - limit
   * - code step error
     - -1.99 %
     - -1.99 %
     - -2.26 %
     - within 3 %
   * - smallest code step
     - 0.979 LSB
     - 0.975 LSB
     - 0.970 LSB
     - at least 0.5 LSB
   * - largest step deviation
     - 0.0014 LSB
     -
     -
     - 0.5 LSB at tt
   * - integral nonlinearity
     - 0.007 %
     -
     -
     - 0.5 % at tt (stretch)
   * - offset at balance, mean magnitude plus 3 sigma (30 samples)
     - 7.9 mV
     -
     -
     - 70 mV at tt
   * - settling at the end of integrate
     - 255 uV
     - 164 uV
     - 956 uV
     - 1000 uV
   * - held output settling into 2 pF
     - 9.7 uV
     - 4.4 uV
     - 85 uV
     - 1000 uV
   * - wake-up to the first sample within 2 mV
     - 7.97 us
     - 7.97 us
     - 7.97 us
     - 10 us
   * - input-referred noise per sample
     - 0.778 fF
     - 0.765 fF
     - 0.867 fF
     - 1 fF
   * - active supply current
     - 494 uA
     -
     - 542 uA
     - 1000 uA at tt
   * - power-down current, VDD plus IREF
     - 84 nA
     -
     - 1329 nA
     - 1000 nA at tt, 10000 nA at fast_hot (stretch)
   * - OTA loop phase margin
     - 76.4 deg
     - 95.6 deg
     - 66.5 deg
     - 60 deg
   * - analog-ground loop phase margin
     - 63.7 deg
     - 63.5 deg
     - 65.3 deg
     - 60 deg
   * - hold buffer loop phase margin
     - 87.5 deg
     - 90.1 deg
     - 82.3 deg
     - 60 deg
   * - drawn core loop phase margin (core alone)
     - 70.7 deg
     - 74.5 deg
     - 64.0 deg
     - 60 deg

The wake-up time is from EN to the first sample that READY marks, at the worse of two EN phases against CLK. The power-down current is the worse of CLK running and CLK stopped. At tt it is 84 nA with CLK running, 52 nA of it from clocking the sequencer's flip-flops, and 32 nA with CLK stopped (`signoff sim ... supply --corner tt` before the buffer's gain fix). The settling figure is the worst of three conversions: code 0 right after the wake, code 16 right after code 0, and code 0 right after code 16. The last sets it at fast_hot, because the 3 pF hold capacitor joins VINT in integrate still holding the code-16 level, and the OTA must then pull it down to 0.24 V, where its gain is low. About 0.3 mV of the 956 uV is INM leakage in the bench's 5 us reference integrate at 100 C. The real-number model's code step differs from the transistors' by 0.0002 % at tt, 0.003 % at slow_cold and -0.139 % at fast_hot (model against extracted core). The model bench's macro deck compares the first conversion after the wake, whose settling sets the fast_hot figure.

.. image:: held_output.png

Conversion gain and calibration
-------------------------------

The output moves by (VDD - AGND)/Cf for each farad of sensor change. Cf is a MIM capacitor, so this gain follows the kit's absolute MIM capacitance, while the 3.2 pF sensor does not. The reference step is one 50 fF MIM unit times AGND/Cf, so it tracks Cf. The model bench's block runs (extracted Cf, schematic array) give:

.. list-table::
   :header-rows: 1

   * - corner
     - Cf
     - unit
     - gain against the sensor
     - reference step
   * - tt
     - 1.221 pF
     - 49.99 fF
     - 0.492 mV/fF
     - 24.6 mV
   * - slow_cold
     - 1.338 pF
     - 54.89 fF
     - 0.426 mV/fF
     - 23.4 mV
   * - fast_hot
     - 1.103 pF
     - 45.10 fF
     - 0.572 mV/fF
     - 25.7 mV

The host can therefore remove the Cf spread with two codes. It reads VOUT at two codes a and b on either side of balance, takes the step s = (V_b - V_a)/(b - a), and finds the balance code c = a + (VDD/2 - V_a)/s. The sensor is then (56 + c) reference units, whatever Cf is. For example, at tt with V_a = 0.553 V at code 6 and V_b = 0.651 V at code 10, s is 24.5 mV, c is 7.92 and the sensor is 63.92 units, 3.196 pF. What remains is the spread of the unit itself (the MIM corner, about 10 %) and the offset, whose 7.9 mV (mean magnitude plus 3 sigma) is about 0.32 of a unit.

Wake-up and READY
-----------------

EN rising enables the bias and analog ground at once. The sequencer holds the clock generator in reset with HOLD, synchronises EN on a CLK fall and releases HOLD on the third CLK edge after it, which is a rise 3 to 5 us after EN. The first auto-zero ends at the next fall, 4 to 6 us after EN, when analog ground is within 0.3 mV. READY rises at the CLK rise that ends that first integrate half, 5 to 7 us after EN, so the sample that READY marks holds a whole conversion, and the ADC takes it just before the next CLK fall, 6 to 8 us after EN. EN low drops READY and raises HOLD at once, then turns analog ground off and after it the bias, through kit delay cells, so the order holds with CLK stopped. These times come from the sequencer's own bench around the real-number model (rtl/seq/seq_bench_tb.sv).

Average supply current
----------------------

For one sample per wake-up, the macro draws its active current from EN to the first sample that READY marks, 8 us at the worst phase, plus the analog-ground precharge (about 240 uA for 1.5 us on the one-block schematic bench), and its power-down current for the rest of the interval. This is an estimate from the active and power-down currents of the supply bench, not a transient of the wake-up itself.

.. list-table::
   :header-rows: 1

   * - sample interval
     - tt
     - fast_hot
   * - 20 us
     - 216 uA
     - 236 uA
   * - 1 ms
     - 4.39 uA
     - 6.01 uA
   * - 1 s
     - 0.088 uA
     - 1.33 uA

.. image:: supply_current.png

`make datasheet` draws both plots from the last `signoff run` in build/signoff/gibbous_cap; the committed plots and this table come from the 3c41a3a run.

Layout
------

The integrator core (OTA, Cf and reset switch) is drawn and extracted. It measures 151.9 x 105.4 um. The input pair, the NMOS mirror and the fold sources are interdigitated with dummy fingers, and the 24 Cf units sit in a ring of dummy units. The other blocks are not drawn yet, and the code step carries about -2 % because the extracted Cf has 21 fF of unit fringe that the schematic reference array lacks.

.. image:: gc_integrator_layout.png
