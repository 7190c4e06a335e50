Crossing corners
================

The specification's corners move process, supply, temperature and the passives together. We also run the macro benches at four corners that cross them, to see where the three signed-off corners could hide a failure. The run is kept out of CI because crossings/gibbous_cap.toml lives outside signoff/. ``make crossings`` draws the integrator core and then calls ``signoff run crossings/gibbous_cap.toml``. The run recorded here was made on the circuit of 554df1c, with the reset-phase load on VINT, and its spec check took 2191 s on 8 cores beside other runs. Its loop bench failed to find the reset state's operating point at the two ss crossings, so the loop bench was run again at all four with ``signoff sim crossings/gibbous_cap.toml loop`` after the bench got guesses for the hold's nodes (554df1c); those are the loop figures below. Its report and each run's deck and log are in build/signoff/gibbous_cap-crossings/.

The figures come from the extracted integrator core, with every other block simulated from its schematic. signoff labels every figure "on the schematic" for that reason, although gc_integrator is the Magic extraction of build/gds/gc_integrator.gds.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - temperature
     - VDD
     - res
     - cap
     - hbt
     - what it tests
   * - ss_cold_low
     - ss
     - 0 C
     - 1.14 V
     - wcs
     - wcs
     - wcs
     - the slow corner at low supply
   * - ff_hot_low
     - ff
     - 100 C
     - 1.14 V
     - bcs
     - bcs
     - bcs
     - OTA gain at the bottom of the output range (a held code 0 is already at 0.237 V at fast_hot)
   * - ss_passive_fast
     - ss
     - 0 C
     - 1.14 V
     - bcs
     - bcs
     - typical
     - slow transistors against fast passives
   * - ff_passive_slow
     - ff
     - 100 C
     - 1.26 V
     - wcs
     - wcs
     - typical
     - fast transistors against slow passives

The sweep bench reads all 17 codes, so codes 0 and 16 at both 1.14 V crossings are part of it. The integrator output at the end of integrate (settle bench, code 0 after code 0 and code 16 after code 0) was:

.. list-table::
   :header-rows: 1

   * - corner
     - VINT at code 0
     - VINT at code 16
   * - ss_cold_low
     - 0.5183 V
     - 0.8906 V
   * - ff_hot_low
     - 0.2215 V
     - 0.5908 V
   * - ss_passive_fast
     - 0.2201 V
     - 0.5903 V
   * - ff_passive_slow
     - 0.5716 V
     - 0.9829 V

Results
-------

The rows repeat the specification's limits, and the project's own rows for the range ends, on the figures that the benches print, under the same names.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - ss_cold_low
     - ff_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - code_step
     - sweep.step_error_pct
     - -3 to 3 %
     - -2.04, met
     - -2.74, met
     - -2.60, met
     - -1.97, met
   * - read_corners
     - sweep.min_step_lsb
     - at least 0.5 LSB
     - 0.974, met
     - 0.954, met
     - 0.972, met
     - 0.959, met
   * - settling
     - settle.error_uv
     - at most 1000 uV
     - 10.8, met
     - 19.4, met
     - 10.8, met
     - 43.3, met
   * - hold_settling
     - settle.hold_error_uv
     - at most 1000 uV
     - 0.05, met
     - 0.36, met
     - 0.49, met
     - 0.14, met
   * - leak_inm
     - settle.leak_inm_na
     - at most 0.25 nA
     - 0.002, met
     - 0.101, met
     - 0.003, met
     - 0.133, met
   * - overrange_recovery
     - history.recovery_error_uv
     - at most 1000 uV
     - 60.4, met
     - 48.1, met
     - 9.3, met
     - 151.3, met
   * - startup
     - startup.time_us
     - at most 10 us
     - 7.97, met
     - 7.97, met
     - 7.97, met
     - 7.97, met
   * - ota_stability
     - loop.ota_pm_deg
     - at least 60 deg
     - 83.4, met
     - 76.5, met
     - 82.1, met
     - 77.9, met
   * - agnd_stability
     - loop.agnd_pm_deg
     - at least 60 deg
     - 63.5, met
     - 64.4, met
     - 63.6, met
     - 64.3, met
   * - buffer_stability
     - loop.buffer_pm_deg
     - at least 60 deg
     - 89.2, met
     - 80.2, met
     - 80.3, met
     - 89.1, met
   * - noise
     - noise.input_ff
     - at most 1 fF
     - 0.739, met
     - 0.840, met
     - 0.691, met
     - 0.807, met

Every bench ran at every corner and every row is met. Noise is at most 0.9 fF at every crossing, the highest 0.840 fF at ff, 100 C, 1.14 V with fast passives, where it was 1.045 fF before the reset-phase load. The sweep's INL, which no row judges, is 0.050, 0.158, 0.029 and 0.159 % at the four crossings.

Bridge mode
-----------

The bridge read and the bridge settle bench ran in the same run, with the code-16 window end at 60 kohm:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - ss_cold_low
     - ff_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - bridge_gain
     - bridge.gain_error_pct
     - within 3 %
     - -2.20, met
     - -2.64, met
     - -2.54, met
     - -2.11, met
   * - bridge_settling
     - bridge_settle.error_uv
     - at most 1000 uV
     - 55.4, met
     - 75.8, met
     - 9.6, met
     - 162.6, met
   * - bridge_kick
     - bridge_settle.brg_kick_uv
     - at most 100 uV
     - 71.3, met
     - 37.1, met
     - 35.6, met
     - 82.1, met

The kick at the code-16 window end with slow passives at 100 C was 109.0 uV at 68 kohm on 135c191. With that window end at 60 kohm it is 82.1 uV. The bridge's wake-up, noise and offset benches did not run at the crossings (bridge_crossings in signoff/pending).

Rows left out
-------------

The offset, code_step_mismatch, active_current, sleep_current and read_typ rows are set at typical only, or need mismatch samples. code_change_hold, noise_method, the model rows and the sequencer rows are not in the crossing configuration.

The verdict of the run is SIGNOFF FAIL: the lock check fails because this file includes no locked limits file, and the spec check failed on the three loop rows whose operating point did not converge at the ss crossings; the loop runs above replace them.
