Design review
=============

The design was reviewed before circuit work, by reading only. The table keeps each finding, its severity, the fix taken into the design, and the test or run that covers it. A part named here that is not built yet is listed in signoff/pending.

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
     - startup bench, time_us, at the early and late EN phase; the sequencer's bench around the model checks the release and READY against the hold
   * - 2
     - power-down needs clock edges and IREF keeps flowing
     - serious
     - IREF opened by a transmission gate in gc_bias, clock gated at the first gate of gc_clockgen
     - supply bench, sleep_na, CLK running and stopped, and a VDD ramp with EN low; the sequencer's reset test (seq_reset) and its power-down order with CLK running and stopped in seq_bench
   * - 3
     - mid-rail switches have no drive at slow_cold and leak at fast_hot
     - serious
     - T-switches for the reset and hold-loop switches, each with its middle node on AGND while open, so the half next to INM or X holds off almost no voltage. The reset switch is 0.35 um long (2.3 kohm at mid-rail at slow_cold on the one-block bench), because the closed dummies' gate leakage into INM grows with W times L, and the hold loop's is 0.3 um long
     - sweep and loop benches at every corner, the leak_inm row (0.130 nA at fast_hot, `.ci/run` of 554df1c), and the sweep at ff, 100 C, 1.14 V in the crossing run (doc/crossings.rst)
   * - 4
     - plate kicks on AGND reach the OTA reference
     - serious
     - AGNDQ is the only reference of the OTA and the S/H buffer. AGND drives the plates and EXC and takes the rest nodes of both T-switches and the plate of the reset-phase load (in gibbous_cap_core)
     - sweep prints the AGNDQ movement from auto-zero to sampling at codes 0 and 16 (0.4 and 0.1 uV at tt, `make signoff` on 3fff70e), code_step row
   * - 5
     - no output range at the 1.14 V corners
     - serious
     - OTA and S/H output range from 0.17 V to VDD - 0.20 V. On the one-block benches the S/H buffer keeps 67.4 dB or more over it at fast_hot, while the OTA's gain falls to 36.5, 41.2 and 30.8 dB at the range ends at tt, slow_cold and fast_hot (integrator_gain_range in signoff/pending)
     - read_corners and code_step at every corner, and both 1.14 V crossings in the crossing run on 554df1c (doc/crossings.rst), where code 0 ends integrate at 0.2215 V at ff_hot_low with a 0.954 LSB smallest step
   * - 6
     - CI time not budgeted from simulated time
     - serious
     - every transient macro bench starts unpowered, with VDD and the bench's IREF supply ramping from 0 V in 1 ns and EN rising 20 ns later, so its operating point is all zeros. The offset decks read the one conversion after a 4 us wake, and the configuration triples every time-out (patience = 3)
     - the measured rate and CI wall time in the README
   * - 7
     - analog-ground noise share too small for a filter that settles in time
     - moderate
     - 80 pF on AGNDQ behind the divider's 12.5 kohm and a 1.25 kohm filter resistor (about 1.1 us), a self-timed precharge through a 2 x 5 kohm divider for the first 1.5 us after AGND_EN, and a follower with 120 pF of compensation and 101 pF of decoupling
     - noise bench at every corner (ground term 88 uV at VOUT at tt, `signoff sim ... noise --corner tt --schematic` on the blocks of noise trial 4 in doc/design_notes.rst), its kT/C method check (noise_method row), the rppd contributions on gc_agnd's one-block bench, and analog ground's settling in the startup bench
   * - 8
     - feedback factor leaves out unselected reference units
     - moderate
     - all 87 units hang on SNS in every bench
     - settle bench at codes 0 and 16, OTA loop with the whole array on SNS in the macro and in the core's own bench

Cases from the second review
----------------------------

* READY can mark a VOUT that holds no conversion. The rule is that READY rises at the CLK rise that starts the first valid hold, and the ADC samples VOUT just before the next CLK fall. rtl/gc_sequencer.sv follows it, and its bench around the real-number model (seq_bench, row sequencer_bench) fails when READY rises away from that rise or when VOUT is more than 2 mV from a settled conversion at any ADC sample with READY high; the planted fault seq_ready_early (READY one edge early) gives 27 failures there.
* The startup row can pass while the first sample that READY marks is wrong. The startup bench must time the first sample that READY marks, at both EN phases. The sequencer runs at transistor level in the macro, and the startup bench times the first sample that READY marks at both phases and fails if it is more than 2 mV from settled or if READY never rises: 7.97 us at every corner (`make signoff` on 3fff70e), with that sample within 0.04 mV.
* A CODE change at the CLK rise can corrupt the held sample. CODE may change only while CLK is high, at least 100 ns after its rise. In gc_refarray a bit's plate switches follow CODE only through gates that RSTD and INT hold, so a change in reset moves no charge. benches/code_timing.sp showed the case on the first whole-macro schematic, before the hold capacitor grew: a change at the rise moved the held sample by 3.1 mV at tt. The row code_change_hold keeps the allowed case, a change 100 ns after the rise, which moves it by 0.5 uV at tt (`make signoff` on 3fff70e).

Review of the first whole-macro netlists
----------------------------------------

.. list-table::
   :header-rows: 1

   * - case
     - fix
     - run
   * - buffer_stability named the worse of the sample and hold configurations, but the loop bench probed only the sample one, because X has no DC path in hold
     - X is a test port of gibbous_cap_core, and the loop bench puts a noiseless 1 Gohm from VOUT_FB to X
     - loop bench, buffer_hold_pm_deg (94.1 deg at tt, 86.1 deg at fast_hot, `make signoff` on 3fff70e)
   * - the noise and loop benches reached their operating point through ngspice's transient fallback, and a second .noise failed
     - every floating node has a bench DC path, and the noise bench drives static phases into gibbous_cap_path
     - the noise bench prints AGND, AGNDQ, VINT, VOUT and X from each operating point; at tt AGND 0.59985 V, AGNDQ 0.59992 V and VOUT 0.6004 V in the reset state (`make signoff` on 3fff70e)
   * - the held output's settling into the 2 pF ADC load was timed nowhere
     - none needed in the circuit
     - settle bench, hold_error_uv against the same hold lengthened to 5 us less its droop, row hold_settling at 1 mV (0.08 uV at tt, 0.05 uV at slow_cold and 0.43 uV at fast_hot, `make signoff` on 3fff70e)
   * - gc_refarray.spice was written by a generator
     - the cell is the hand-written source, and the generator is gone
     - code sweep and the planted bit-0 fault
   * - the noise estimate froze SNS against AGND at the RST fall with the OTA's gain for every device, and cut analog ground at 100 kHz
     - the estimate follows the circuit, term by term (doc/design_notes.rst)
     - noise bench at every corner and the noise_method row

Review of the landed design
---------------------------

A review of the landed netlists, benches and documents, made after the first sign-off, found the cases below. Each names the run that covers it.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - fix
     - run
   * - AGNDQ was kicked by the rest nodes of both T-switches: the reset switch's middle node took the 12 um FB-side half's channel charge (a 67 to 81 mV dip and about -81 uV on AGNDQ at each RST fall), and the hold loop's T-switch added about +49 uV at each SHE fall, so VINT carried about 0.3 mV that depended on the clock period through AGNDQ's 1.1 us time constant
     - serious
     - both middle nodes rest on AGND, which the plates already kick, and the FB-side half's PMOS is 16 um against the NMOS's 12 um, so their channel charges cancel at mid-rail
     - the sweep's AGNDQ movement from auto-zero to sampling, 28.8 and 17.6 uV at codes 0 and 16 at tt before (`signoff sim ... sweep --corner tt` on 3f386f5), 0.4 and 0.1 uV at tt, 5.5 and 0.1 uV at slow_cold and 1.1 and 0.1 uV at fast_hot after (`make signoff` on 3fff70e); the one-block integrator bench prints the middle node's dip (24 mV at tt, from 67 mV) and the charge into AGND
   * - the loop bench held VINT at its reset level, so ota_stability never saw the integrate loop at 0.24 V or 0.99 V, where integrate ends
     - moderate
     - the integrate loop is probed with VINT held at both ends of the range at each corner, and ota_pm_deg takes the worst configuration
     - loop bench, `make signoff` on 3fff70e: the integrate loop at VINT = 0.21 V and VDD - 0.25 V has 90.6 and 93.7 deg at tt, 92.9 and 96.8 deg at slow_cold and 90.1 and 93.6 deg at fast_hot, so the reset loop (67.4 deg at fast_hot) still sets ota_pm_deg; the core's own bench probes the same levels (core_stability 65.0 deg at fast_hot)
   * - the one-block integrator bench loaded VINT with a fixed 1 pF and the model's settling deck with 3 pF to ground, while in the macro the 3 pF hold capacitor joins VINT at the INT rise still holding the previous sample
     - moderate
     - both benches switch the hold capacitor (4 pF in the cell) in from the previous level, and the one-block bench reads code 0 after 0, 16 after 0 and 0 after 16 that way
     - `python3 -m gibbous.blockbench gc_integrator CORNER` and the model bench
   * - model_gain could pass with a wrong model, because codes 0 and 16 differ only in bit 4 and the model took its unit from bit 4 alone
     - serious
     - the model is compared with the transistors over all 17 codes (a least-squares slope), the code-8 level is its own row, and a planted extra unit on bit 3 moves only the transistor side
     - model bench, `make signoff` on 3fff70e: model_gain +0.020, -0.005 and -0.006 %, model_code8 0.58, 0.13 and 0.89 mV at tt, slow_cold and fast_hot; the planted bit3_extra_unit gives 23.2 to 24.7 mV there
   * - tests/test_model.py compared charges of about 0.24 pC with pytest.approx's default absolute tolerance of 1e-12, so a doubled, sign-flipped charge passed, and two tests asserted one side of an exact value
     - moderate
     - relative tolerances, both sides of each exact value, and cases for a factor of 2, a swapped sign and a missing input
     - `python3 -m pytest tests/test_model.py tests/test_sweep.py`
   * - gibbous/noise.py referred the noise to the input with a typed Cf (1.2 pF times 1.0, 1.1 or 0.9) while the runs measured 1.221, 1.338 and 1.103 pF, so the figures were about 2 % low
     - moderate
     - the noise bench measures the charge-to-output gain and the script refers with it
     - noise bench, `make signoff` on 3fff70e: charge gain 1225, 1345 and 1109 fF at tt, slow_cold and fast_hot
   * - the layout note and the pending row called the 21 fF between INM and FB "unit fringe"
     - minor
     - an extraction of copies of the 3f386f5 core with one layer removed at a time (run outside the project) split it: about 8.0 fF is Magic's sidewall rule for TopMetal1 over each unit's own Metal5 margin (0.33 fF a unit), which the kit's cap_cmim model already holds in its perimeter term, 5.5 fF the TopMetal1 straps crossing the units' own Metal5 enclosure, 4.8 fF the INM and FB Metal4 columns side by side at 0.5 um for 49 um, and 1.7 fF fringe to neighbouring units; the note and the row say so, and a VSS column runs between the INM and FB columns
     - `signoff extract signoff/gc_integrator.toml gc_integrator`: 16.1 fF from INM to FB beyond the Cf devices, from 21.3 fF with the columns side by side
   * - ``benches/blocks/*.sp`` named the kit's installed path in their .lib lines
     - minor
     - they include a corner file that gibbous/blockbench.py writes from the configurations' corners, and the kit's .spiceinit finds the libraries under $PDK_ROOT
     - `python3 -m gibbous.blockbench BLOCK CORNER ...` for each of the three blocks
   * - doc/model_records.rst and several figures here named no run or an older one, the datasheet credited "analog ground within 0.3 mV" to the logic bench, where it is a typed time constant, and the average-current estimate left out the 10 uA into IREF during the wake
     - minor
     - each figure is taken again from a named run or removed, the startup bench measures analog ground's settling in the macro, and the estimate counts IREF
     - startup bench, `make signoff` on 3fff70e: AGND within 0.3 mV 1.86, 2.76 and 1.98 us after EN, AGNDQ 1.49, 2.00 and 1.06 us, at tt, slow_cold and fast_hot; `make model-records`; tests/test_datasheet.py
   * - doc/design_review.rst and doc/design_notes.rst spoke of "the plan"
     - minor
     - they speak of the design
     - none needed
   * - the datasheet called the output range linear, and let EN be high while VDD comes up
     - minor
     - the datasheet says where the gain holds, and the EN rows require EN low during the supply ramp
     - none needed

Review of the resistive half-bridge mode
----------------------------------------

The bridge mode was reviewed by reading and hand calculation before it was built. Each finding below names the run that covers it. The figures come from `signoff sim signoff/gibbous_cap.toml BENCH` at each corner, with the integrator core extracted and the other blocks on the schematic.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 9
     - the bridge windows ran into the OTA's weak range ends: at fast_hot, code 0 and Rs = 12 kohm, VINT reaches VDD - 0.2 V, where the local slope is 26 % low
     - serious
     - every window ends 0.1 V inside the output range (0.27 V to VDD - 0.3 V); code 0 reads about 14 to 36 kohm and code 16 about 25 to 70 kohm (60 kohm since finding 15), and the datasheet gives the windows at each supply
     - bridge bench, reading Rs of 15 to 34 kohm at code 0 and 27 to 60 kohm at code 16 at every corner: bridge_gain -2.20, -2.20 and -2.44 % and bridge_linearity 0.014, 0.015 and 0.018 % at tt, slow_cold and fast_hot (`.ci/run` of 554df1c)
   * - 10
     - the BRG settling budget was set at balance, the one point where the plates leave no kick on BRG
     - moderate
     - the budget is taken at the window ends with Rs in parallel with Rr as the source, and BRG may carry at most 5 pF
     - bridge_settle bench at the window ends with 5 pF on BRG, each read conversion's reset half lengthened for BRG's settled level: bridge_kick 53.6, 71.3 and 40.3 uV against 100 uV, and bridge_settling 49.2, 55.4 and 82.6 uV against 1 mV, at tt, slow_cold and fast_hot with the code-16 window end at 60 kohm (`.ci/run` of 554df1c). With that end at 68 kohm the kick was 73.3, 99.1 and 55.0 uV
   * - 11
     - an open BRG pin read as a balanced bridge, because the plates' charge sharing pulls it to mid-supply
     - moderate
     - the sequencer's BRG_HOLD shorts BRG to VSS through the BRG switches and half B's VSS switch from the first CLK fall after EN to the next rise, one period before HOLD's release
     - bridge_startup bench, with BRG open on 5 pF left at mid-supply before EN: the first sample that READY marks is 1.9, 1.8 and 5.0 mV (row bridge_open, under 0.2 V); with the bridge connected at the code-0 window end it is within 0.03 mV of settled 7.97 us after EN at every corner (row bridge_wakeup); seq_bench checks BRG_HOLD's interval in both modes
   * - 12
     - a 0.5 % bridge-gain target for the drawn capacitor family cannot be met, since the OTA's finite gain alone takes about 0.4 %
     - moderate
     - the row holds 3 % while the array is schematic, and 1 % is the target once the family is drawn (reference_array_drawn in signoff/pending)
     - bridge_gain row at every corner on the extracted core. Its -2.20 to -2.44 % (`.ci/run` of 554df1c) carries the extracted Cf's 16.1 fF from INM to FB that the schematic array lacks, as the code step does
   * - 13
     - stepping the fixed plates from BRG to AGND in integrate drew up to 0.95 pC from analog ground on an edge where the capacitive mode draws nothing
     - serious
     - half of the fixed plates step to VDD and half to VSS, so the bridge's charge comes from the rails and AGND carries only the switched units' charge
     - bridge bench, AGNDQ movement from auto-zero to sampling in bridge mode: 0.4 and 3.5 uV at codes 0 and 16 at tt, 1.6 and 2.8 uV at slow_cold, 0.7 and 5.0 uV at fast_hot (0.4 and 0.1 uV in the capacitive sweep at tt); bridge_settle bench as in 10

Review of the reset-phase load and the noise estimate
-----------------------------------------------------

The reset-phase load on VINT and the rule that every device counts in the noise estimate were reviewed with short decks of the noise and loop benches before they were built. Each finding below names the run that covers it. Unless another run is named, the figures come from `signoff sim signoff/gibbous_cap.toml BENCH --corner CORNER` on the circuit of 554df1c, with the integrator core extracted and the other blocks on the schematic. A `.ci/run` of the same circuit and benches printed the same figures.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 14
     - the load's own switch was left out of the estimate, which counted only gc_integrator in the reset term, so a trial with 12 pF read 0.773 fF at fast_hot where every device gave 0.785 fF
     - moderate
     - the reset term counts gc_integrator, gc_bias and gc_sample_hold, the sample term all five analog blocks, the ground term gc_agnd, gc_bias and gc_integrator, and the hold term gc_sample_hold and gc_bias. A block that another term holds is named as held, and any other source above 1 % of a term's counted power stops the estimate. The load is 16 pF behind a 24/48 um switch
     - noise bench with the breakdown by block in noise_breakdown.txt: 0.727, 0.739 and 0.762 fF at tt, slow_cold and fast_hot (the load's switch 37 uV at VOUT at fast_hot, gc_bias 36 uV), 0.840 and 0.807 fF at the two hot crossings; tests/test_noise.py plants a source in a block outside each term's list (xclock, 1.4 % of the term's power) and expects the failure
   * - 15
     - the BRG kick missed 0.1 mV at the code-16 window end with slow passives (109.0 uV at 68 kohm at ff_passive_slow)
     - low
     - the code-16 window ends at 60 kohm
     - bridge_settle bench at 60 kohm: bridge_kick 53.6, 71.3 and 40.3 uV at tt, slow_cold and fast_hot, 71.3, 37.1, 35.6 and 82.1 uV at the four crossings (`make crossings`)
   * - 16
     - a reset loop without the load is a state that the macro never has, because RSTD is high whenever RST is
     - low
     - the loop is shown with the load only, at every corner and crossing
     - loop bench: ota_pm_deg 79.3, 83.4 and 76.4 deg at tt, slow_cold and fast_hot (the reset loop's crossover 2.5 MHz at fast_hot, 6.5 MHz before the load), 76.5 to 83.4 deg at the crossings; core_stability 77.5, 77.5 and 75.3 deg on the core's own bench with the load

The load's kick, its leakage and the floating nodes of power-down were checked with runs outside CI:

- Kick. The settle deck of fast_hot was run from 0 to 26 us twice, once as built and once with the load's switch held open and its plate on AGND, and the waveforms were subtracted. At each RSTD rise AGND moves 2.9 mV more with the load and is within 6.5 uV of the run without it at the RST fall, AGNDQ 72 uV and 0.2 uV. At each RSTD fall VINT takes a 6.8 mV kick and AGND 0.06 mV, both gone long before the SHE fall. The held output moves by a static 37 uV, the same at every conversion of the run. The settle bench at fast_hot gives 23.0 uV against 23.7 uV without the load.
- Leakage. A one-device .op at ff, 100 C puts 1.4 nA through the open switch with VINT at 0.23 V and 0.14 nA at 1.03 V. It flows from the driven VINT to AGND and touches neither INM nor the hold node. leak_inm stays 0.130 nA at fast_hot.
- Power-down. In gc_integrator vbt, fold1, fold2, tail, n3 and n4 float between off devices. The startup deck of tt was run with those six nodes started at VDD instead of VSS: the wake time stays 7.97 us and the first sample that READY marks moves by 2.6 uV (early EN) and 0.7 uV (late EN). The supply deck of fast_hot run the same way gives 1968.9 nA with EN low from the ramp against 1969.1 nA. The cell's comment says so, and the nodes are not clamped.

Repairs from the review of the landed design
--------------------------------------------

.. list-table::
   :header-rows: 1

   * - case
     - fix
     - test or run
   * - tests/test_settle.py never exercised the worst-of picks: min for max, the first or last item, and a reordered list of transitions all passed
     - each transition and hold half gets its own unequal tail and ramp, in three orders, and every named figure and the worst are asserted; the transition names are written out in the test
     - `python3 -m pytest tests/test_settle.py`; in a scratch copy 18 mutants of gibbous/settle.py (worst picks, reorders, factors of 2, swapped edges, missing inputs) were all caught, of which six survived the old tests
   * - tests/test_startup.py had the same gap for agnd_settle_us
     - each EN phase and ground net gets its own time constant, level, drift and auto-zero end, in both orders
     - `python3 -m pytest tests/test_startup.py`; 11 mutants of gibbous/startup.py caught, three of which survived the old tests
   * - tests/test_model.py never ran the figure assembly, so the model compared with itself, a lost VDD/1.2 V factor, the model at 1.2 V, swapped arguments, the ramp kept in the settled value, a 3.0 pF sensor and a CODE change in integrate all passed
     - the assembly is gibbous.model.corner_figures, tested with unequal held samples at 1.14 V; the tests parse the macro decks for the 3.2 pF sensor, for CODE edges inside the CLK-high half and for the ramp removal
     - `python3 -m pytest tests/test_model.py`; 20 mutants of gibbous/model.py caught in a scratch copy, 19 of which survived the old tests. None of the decks was wrong
   * - tests/test_blockbench.py covered only the corner header and the log check, and a runner that ignored ngspice's log would print the previous case's figure after a failed measure
     - the runner fails on a failed measure, an unavailable vector or an unparsed figure, passes only `name = value` lines, and prints each budget with its limit and a verdict
     - `python3 -m pytest tests/test_blockbench.py` with a stub ngspice first on PATH (a figure and an "out of interval" error must fail) and a recorded tt log; 13 mutants of gibbous/blockbench.py caught
   * - .ci/run installed into the system Python, which an externally managed Python (Debian 13's 3.13) refuses
     - .ci/run makes build/venv (installing python3-venv where venv is missing), puts it first on PATH, and checks every tool, the kit and the flow up front, each with its own message
     - the set-up part run under env -i with an empty HOME on fresh clones, with /usr/bin/python3 and with the pyenv 3.11 first on PATH, and with ngspice, PDK_ROOT, FLOW_HOME or PYTHON_EXE missing, and the `.ci/run` of 554df1c
   * - benches/core_loop.sp loaded the core with a 3 pF hold capacitor
     - 4 pF, as in gc_sample_hold, and the reset-phase load
     - core_stability, above
   * - the OTA's output stack was never printed, so devices under vdss went unseen
     - the one-block bench prints VDS minus vdss of each fold source, cascode and mirror device at 0.24 V, mid-range and 0.99 V, and the gain at each
     - `python3 -m gibbous.blockbench gc_integrator tt slow_cold fast_hot`; the figures and their cost are in doc/design_notes.rst under "OTA output stack", and integrator_gain_range in signoff/pending carries them
   * - comments and notes quoted figures that no longer hold (1.2 kohm for the reset switch, 9/7 of the fold current at every corner, 37.7, 43.3 and 28.4 dB and 1.1 uA as today's figures)
     - 2.3 kohm for the T-switch at slow_cold, the tail ratio of 1.23 to 1.43 in the macro, and the old figures labelled as those of the earlier cell
     - none needed
   * - reference_array_drawn did not state its budget or what is not built
     - the row gives the 2 fF budget, about 8 fF without the extraction's double count, and that the row and the Metal5-plane fault are not built
     - signoff/pending
   * - the ss corners' loop operating point failed once the load was in
     - the loop bench gives guesses for the load's node and the hold's nodes (doc/design_notes.rst)
     - loop bench at slow_cold and at the four crossings
   * - one mismatch sample of the bridge offset bench stopped at a CLK edge once the load was in
     - a 1 Tohm shunt on every node (.option rshunt) and pin capacitances on the bench's IREF and CLK nodes (doc/design_notes.rst, "Bridge offset sample stopping at a CLK edge" and "CI time")
     - `signoff sim ... bridge_offset --corner tt`, 30 of 30 samples, on the commit that replaced the 1 ns step limit with the shunt
