Design review
=============

The plan was reviewed before circuit work by reading only. The table keeps each finding, its severity, the fix taken into the plan, and the test or run that covers it. A run named here that is not written yet is listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - wake-up misses 10 us when the bias and analog ground wait for a 2 us clock
     - serious
     - BIAS_EN and AGND_EN follow EN with no clock edge, HOLD input on gc_clockgen
     - startup bench, time_us, at the worst and best EN phase (not written yet); the sequencer adds its own run
   * - 2
     - power-down needs clock edges and IREF keeps flowing
     - serious
     - IREF opened by a transmission gate in gc_bias, clock gated at the first gate of gc_clockgen
     - supply bench, sleep_na, CLK running and stopped (not written yet); the sequencer adds its reset test
   * - 3
     - mid-rail switches have no drive at slow_cold and leak at fast_hot
     - serious
     - T-switches with long channels for the reset and hold-loop switches
     - sweep at fast_hot and the loop bench at slow_cold (not written yet)
   * - 4
     - plate kicks on AGND reach the OTA reference
     - serious
     - AGNDQ is the only reference of the OTA and S/H, AGND drives only plates and EXC (in gibbous_cap_core)
     - sweep prints the AGNDQ movement at codes 0 and 16 (not written yet)
   * - 5
     - no output range at the 1.14 V corners
     - serious
     - OTA and S/H linear from 0.17 V to VDD - 0.20 V
     - codes 0 and 16 at both 1.14 V crossings, read_corners and code_step (not run yet)
   * - 6
     - CI time not budgeted from simulated time
     - serious
     - benches begin awake, short offset and settle runs
     - the measured rate and CI wall time in the README (no macro bench yet)
   * - 7
     - analog-ground noise share too small for a filter that settles in time
     - moderate
     - 25 pF filter with precharge, noise booked at 0.15 mV
     - noise bench with a check that rppd makes noise (not written yet)
   * - 8
     - feedback factor leaves out unselected reference units
     - moderate
     - all 87 units hang on SNS in every bench
     - settle bench at codes 0 and 16, OTA loop with the whole array (not written yet)

Cases from the second review
----------------------------

* READY can mark a VOUT that holds no conversion. The rule is that READY rises at the CLK rise that starts the first valid hold and the ADC samples VOUT just before the next CLK fall. It goes into the sequencer, which is not built yet.
* The startup row can pass while the first sample that READY marks is wrong. The startup bench must time the first sample that READY marks, at both EN phases. It goes with the sequencer.
* A CODE change at the CLK rise can corrupt the held sample. CODE may change only while CLK is high, at least 100 ns after its rise. In gc_refarray a bit's plate switches follow CODE only through gates that RSTD and INT hold in reset, so a change in reset moves no charge.
