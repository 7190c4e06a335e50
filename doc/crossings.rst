Crossing corners
================

The specification's corners move process, supply, temperature and the passives together. We also ran the macro benches once at four corners that cross them, to see where the three signed-off corners could hide a failure. The run is kept out of CI because crossings/gibbous_cap.toml lives outside signoff/. It was started with ``make crossings``, which draws the integrator core and then calls ``signoff run crossings/gibbous_cap.toml``. It took 456 s on 8 cores and left its report and each run's deck and log in build/signoff/gibbous_cap-crossings/. The tree was at f0b8bf4, with only the configuration and the Makefile target added.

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

The sweep bench reads all 17 codes, so codes 0 and 16 at both 1.14 V crossings are part of it. The held output at those two codes was:

.. list-table::
   :header-rows: 1

   * - corner
     - VOUT at code 0
     - VOUT at code 16
   * - ss_cold_low
     - 0.5182 V
     - 0.8903 V
   * - ff_hot_low
     - 0.2209 V
     - 0.5921 V
   * - ss_passive_fast
     - 0.2196 V
     - 0.5900 V
   * - ff_passive_slow
     - 0.5725 V
     - 0.9836 V

Results
-------

The rows repeat the specification's limits on the figures that the benches print, under the same names.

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
     - -2.03, met
     - -2.32, met
     - -2.51, met
     - -1.93, met
   * - read_corners
     - sweep.min_step_lsb
     - at least 0.5 LSB
     - 0.975, met
     - 0.975, met
     - 0.974, met
     - 0.943, met
   * - settling
     - settle.error_uv
     - at most 1000 uV
     - 178.1, met
     - 144.0, met
     - 231.8, met
     - 1464.5, missed
   * - hold_settling
     - settle.hold_error_uv
     - at most 1000 uV
     - 4.3, met
     - 71.7, met
     - 6.8, met
     - 64.0, met
   * - startup
     - startup.time_us
     - at most 10 us
     - 5.97, met
     - 4.97, met
     - 5.97, met
     - 5.97, met
   * - noise
     - noise.input_ff
     - at most 1 fF
     - 0.753, met
     - 0.920, met
     - 0.708, met
     - 0.910, met
   * - ota_stability
     - loop.ota_pm_deg
     - at least 60 deg
     - 95.6, met
     - 68.1, met
     - 94.0, met
     - 67.5, met
   * - agnd_stability
     - loop.agnd_pm_deg
     - at least 60 deg
     - 63.5, met
     - 64.8, met
     - 63.6, met
     - 64.9, met
   * - buffer_stability
     - loop.buffer_pm_deg
     - at least 60 deg
     - 86.7, met
     - 78.8, met
     - 79.0, met
     - 86.8, met

Every bench ran at every corner. The one miss is settling at ff_passive_slow, and it is at code 16 alone. There the integrator output ends the 1 us integrate half at 0.98177 V against 0.98323 V after 5 us, while code 0 (0.572 V) comes within 96 uV. The sweep shows the same shortfall at the top of the range, where the last three code steps shrink to 25.61, 25.33 and 24.75 mV against 25.8 mV in mid-range (INL 0.29 % against 0.01 to 0.05 % at the other corners). The loop bench gives this corner the slowest integrate loop of the four (0.98 MHz crossover, against 1.20 to 1.64 MHz), but it probes the loop at VINT = 0.50 V. The settle deck keeps no waveform beyond its measured points, so this run does not tell slewing from a loss of OTA gain near 0.98 V.

Later runs of the settle bench
------------------------------

After the sequencer joined the macro, `signoff sim crossings/gibbous_cap.toml settle --corner ff_passive_slow` gave 1512.2 uV, and 1535.0 uV after the buffer's gain fix (commit 7088a94), against 1000 uV. Code 16 still sets it: the integrator output ends the 1 us integrate half at 0.98185 V against 0.98338 V after 5 us, while code 0 comes within 82 uV. On fb71e4c, whose settle bench also reads code 0 right after code 16 and starts the macro unpowered, the same run gave 1534.7 uV: code 16 after code 0 as before, and 957.8 uV for code 0 after code 16. The three attempts at the OTA's gain near the ends of the output range are in doc/design_notes.rst, and the miss stays in signoff/pending.

Rows left out
-------------

In the run at f0b8bf4 that the table records: the offset row needs mismatch samples and the specification sets it at typical only. The supply rows (active_current, sleep_current) and read_typ are typical-only rows too. code_change_hold and noise_method were not run, and the real-number model and sequencer rows had nothing built to judge then.

The verdict of the run is SIGNOFF FAIL. Besides the settling miss, the lock check fails because this file includes no locked limits file. The spec check also fails on the five rows of signoff/pending under gibbous_cap:spec (model_gain and the four sequencer rows). signoff matches those rows by the file name gibbous_cap, and this file has none of those rows, so it asks for them to be removed.
