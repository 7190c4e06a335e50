Crossing corners
================

The specification's corners move process, supply, temperature and the passives together. We also run the macro benches at four corners that cross them, to see where the three signed-off corners could hide a failure. The run is kept out of CI because crossings/gibbous_cap.toml lives outside signoff/. ``make crossings`` draws the integrator core and then calls ``signoff run crossings/gibbous_cap.toml``. The run recorded here was made on 891a647 and took 9.4 minutes on 8 cores (564 s for the benches). Its report and each run's deck and log are in build/signoff/gibbous_cap-crossings/. The noise bench was run again at the four corners on cf74d60 (``signoff sim crossings/gibbous_cap.toml noise``), after the noise came to be referred with the charge gain that the bench measures; the circuit did not change between the two commits.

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
     - 0.2214 V
     - 0.5908 V
   * - ss_passive_fast
     - 0.2200 V
     - 0.5902 V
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
     - -2.59, met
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
     - 12.1, met
     - 18.7, met
     - 10.6, met
     - 34.4, met
   * - hold_settling
     - settle.hold_error_uv
     - at most 1000 uV
     - 0.05, met
     - 0.33, met
     - 0.53, met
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
     - 56.5, met
     - 46.7, met
     - 9.2, met
     - 155.8, met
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
     - 92.9, met
     - 69.0, met
     - 91.6, met
     - 69.1, met
   * - agnd_stability
     - loop.agnd_pm_deg
     - at least 60 deg
     - 63.5, met
     - 64.7, met
     - 63.6, met
     - 64.9, met
   * - buffer_stability
     - loop.buffer_pm_deg
     - at least 60 deg
     - 89.4, met
     - 80.4, met
     - 80.5, met
     - 89.2, met
   * - noise
     - noise.input_ff
     - at most 1 fF
     - 0.858, met
     - 1.045, missed
     - 0.808, met
     - 1.008, missed

Every bench ran at every corner. Every row but noise is met. The settling miss of the earlier record (1464.5 uV at ff_passive_slow, code 16 at 0.98 V) is gone: the OTA's output branch now keeps about 9 uA in each cascode and 20 uA of slew current there, and the settle bench reads each conversion against itself with its leakage ramp removed. Noise misses at the two hot crossings, 1.045 and 1.008 fF, where it was 0.920 and 0.910 fF before the output branch got its current. The lower supply and the low Cf shrink the output per fF there, while the OTA's sampled noise is the same as at fast_hot. The attempts are in doc/design_notes.rst, and the case is listed in signoff/pending. The noise in the run at 891a647, before the measured referral, was 0.852, 1.037, 0.801 and 1.003 fF.

Bridge mode
-----------

The bridge read and the bridge settle bench ran at the four crossings with `signoff sim crossings/gibbous_cap.toml bridge bridge_settle` on commit 135c191 (integrator core extracted, other blocks schematic):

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
     - -2.66, met
     - -2.54, met
     - -2.14, met
   * - bridge_settling
     - bridge_settle.error_uv
     - at most 1000 uV
     - 68.0, met
     - 78.7, met
     - 13.3, met
     - 212.5, met
   * - bridge_kick
     - bridge_settle.brg_kick_uv
     - at most 100 uV
     - 99.1, met
     - 50.9, met
     - 50.3, met
     - 109.0, missed

The kick misses at the code-16 window end (Rs = 68 kohm, a 16.6 kohm source) with slow passives at 100 C, where the fixed plates and the 5 pF on BRG are 10 % larger. That window end moves in, and it is listed in signoff/pending (bridge_crossings). The bridge's wake-up, noise and offset benches did not run at the crossings.

Rows left out
-------------

The offset, code_step_mismatch, active_current, sleep_current and read_typ rows are set at typical only, or need mismatch samples. code_change_hold, noise_method, the model rows and the sequencer rows are not in the crossing configuration.

The verdict of the run is SIGNOFF FAIL: the lock check fails because this file includes no locked limits file, and the spec check fails on the noise row.
