# gibbous-cap

gibbous-cap is a hard macro for IHP SG13G2 that reads a capacitive humidity sensor against an on-chip programmable reference capacitor and hands the die's ADC a held voltage of nominally 0.5 mV/fF. It is a switched-capacitor charge integrator: in reset the integrator output is shorted to its input, which auto-zeroes the OTA, and in integrate the sensor is driven from analog ground up to VDD while the selected reference plates are driven from analog ground down to VSS. The net charge lands on a 1.2 pF feedback capacitor, so

    VINT = AGND - (Cs - Cref) * AGND / Cf,   Cref = 2.8 pF + CODE * 50 fF,   AGND = VDD/2

and one code step moves the output by 25 mV at 1.2 V. Because both excitations are taken from VDD/2, the held output is ratiometric to VDD. It runs from 1.14 to 1.26 V on sg13_lv devices over 0 to 100 C at 500 kS/s.

A second mode reads an external resistive half-bridge through the same charge path. The sensor resistor Rs sits from BTOP to BRG and a reference resistor Rr from BRG to VSS. In bridge mode the 56 fixed units sit on BRG in reset and step half to VDD and half to VSS in integrate, EXC rests on AGND, and the switched units keep their capacitive-mode drive:

    VINT = AGNDQ + (Cfix / Cf) * (VBRG - VDD/2) + CODE * 50 fF * AGND / Cf,   VBRG = VDD * Rr / (Rs + Rr),   Cfix / Cf = 56/24

With Rr = 22 kohm, code 0 reads Rs from about 14 to 36 kohm and code 16 from about 25 to 60 kohm. BTOP is VDD through an 80 um PMOS only while the macro is awake in bridge mode, so the bridge draws nothing in power-down.

## Blocks

```
 IREF -> gc_bias -> IB_OTA, IB_AGND, IB_SH
 EN   -> gc_agnd  -> AGNDQ (quiet reference of the OTA and S/H), AGND (plates and EXC)
 CLK  -> gc_clockgen -> RST, RSTD, INT, SHE and complements
 CODE -> gc_refarray (28 + 28 + 31 units of 50 fF on SNS, EXC driver, BRG switches, BTOP driver)
 SNS  -> gc_integrator (folded-cascode OTA, Cf, reset T-switch) -> VINT
 VINT -> gc_sample_hold (flip-around on 4 pF, two-stage buffer, 16 pF reset-phase load) -> VOUT -> ADC 2 pF
 EN, CLK, MODE -> gc_sequencer -> BIAS_EN, AGND_EN, HOLD, READY, BRIDGE_EN, BRG_HOLD
```

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| IREF | input | 10 uA reference current, opened in power-down |
| CLK | input | 500 kHz, high is reset and hold, low is integrate |
| EN | input | enable; low is power-down and resets the wake-up sequencer. EN must be low while VDD comes up and rise only once VDD is within 1.14 to 1.26 V. Only EN low resets the sequencer, so READY, the mode and the wake-up time hold only from such a rise |
| MODE | input | low for the capacitive sensor, high for the half-bridge; taken at the first CLK fall after EN rises and ignored until the next wake-up, so it must be steady from EN's rise until that fall |
| CODE0..CODE4 | input | reference code 0 to 16; may change only while CLK is high, at least 100 ns after its rise |
| EXC | output | sensor excitation, to one side of the sensor |
| SNS | input | the other side of the sensor, the integrator's virtual ground |
| BTOP | output | top of the half-bridge: VDD while awake in bridge mode, VSS otherwise |
| BRG | input | midpoint of the half-bridge, 5 pF at most on the pin; held at VSS for one CLK period at the wake-up in bridge mode, so an open pin reads at the bottom of the range |
| VOUT | output | held result, valid while CLK is high; the ADC samples it just before the CLK fall |
| READY | output | high from the CLK rise that starts the first valid hold after EN, 5 to 7 us after EN; low in power-down |

The cells are hand-written SPICE under cells/, except cells/gc_sequencer.spice, which `make sequencer-netlist` (rtl/seq/netlist.py) writes from rtl/gc_sequencer.sv synthesised onto the kit's standard cells, so the sequencer runs at transistor level in every macro bench. It is 22 kit cells (14 logic cells and 8 delay cells), a small part of the macro's devices, so d_cosim is not needed for CPU time, and the transistor-level cells also show its power-down leakage and its drive into the analog enables. gibbous_cap_path holds every block but the clock generator, with the phases as ports, so that the noise bench can set each phase state statically. The macro benches under benches/ are plain ngspice decks that include their common stimulus (supplies and IREF, CLK, EN, CODE, the sensor and loads, the half-bridge) from benches/common/, and the model's decks are under benches/model/, where gibbous/model.py fills in their ${name} fields. One-block testbenches are under benches/blocks/; `python3 -m gibbous.blockbench BLOCK CORNER ...` runs one at any corner of the configurations, crossings included, with the kit taken from $PDK_ROOT, and `make blocks` runs all three at the specification's corners. `make gmid` writes gm/ID, gm/gds, fT and Vdsat tables of sg13_lv_nmos and sg13_lv_pmos at tt 27 C, ss 0 C and ff 100 C into build/gmid/.

The integrator core (gc_integrator: OTA, Cf and reset switch) is drawn by layout/gc_integrator.py with gdstk and the kit's KLayout PCells, sized from cells/gc_integrator.spice. `make layout` writes build/gds/gc_integrator.gds, which is never committed. signoff/gc_integrator.toml checks it with the kit's KLayout DRC, Magic and netgen LVS, and its own loop bench on the extracted netlist, and the macro's benches simulate that extracted netlist.

## Results

The figures come from the `.ci/run` of commit 554df1c on a fresh clone, which makes the same two `signoff run`s as `make signoff`. The commits after it change the documents, share the benches' common stimulus through benches/common/, add the benches behind the datasheet's characteristics and cut CI's CPU time (doc/design_notes.rst, "CI time"). Each bench changed by the first two was run at tt afterwards and printed the same figures to the last digit (the mismatch benches over their first 3 of 30 samples). The CPU cut changed four benches, and their rows were run again with `signoff sim` on the commit that made it: the offset bench now also gives code_step_mismatch (30 samples at tt: offset 5.70 mV, code step -2.25 % worst, as before), the bridge offset bench runs with a shunt in place of a 1 ns step limit (3.43 mV against 3.48 mV), and the model's two macro decks run with a 2 ns step in place of 1 ns (model_gain and model_code8 as before to the printed digit, model_bridge_gain +0.163 % against +0.165 % at tt). At 554df1c the gibbous_cap spec check met 36 of 36 rows in 5179 s on 8 cores that other simulations shared, and its five planted faults were caught in 2810 s; both configurations ended SIGNOFF PASS, and the whole run took 8045 s, over the 7200 s that CI allows. The run time after the cut is in signoff/pending under ci_time. The integrator core is simulated as its Magic extraction and every other block as its schematic; signoff labels such figures "on the schematic" because the other blocks are schematic. The noise figures are estimates from .noise analyses of each frozen state (doc/design_notes.rst), referred to the input with the charge gain that the noise bench measures, because ngspice has no periodic noise analysis. On this machine the whole macro simulates at about 11.5 s of CPU per simulated microsecond (the sweep, 39 us, took 7.5 minutes at tt beside other runs), and the longest decks are the model bench (two macro decks beside four block decks, 9 to 12 minutes a corner) and the settle bench.

| row | figure | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| code_step | sweep.step_error_pct | -2.11 % | -2.04 % | -2.59 % | within 3 % |
| read_typ | sweep.dnl_lsb | 0.0013 LSB | | | 0.5 LSB at tt |
| read_corners | sweep.min_step_lsb | 0.978 LSB | 0.974 LSB | 0.964 LSB | at least 0.5 LSB |
| inl (stretch) | sweep.inl_pct | 0.017 % | | | 0.5 % at tt |
| offset | offset.offset_mv | 5.70 mV, mean magnitude plus 3 sigma of 30 samples | | | 70 mV at tt |
| settling | settle.error_uv | 9.9 uV | 10.8 uV | 23.0 uV | 1000 uV |
| startup | startup.time_us | 7.97 us | 7.97 us | 7.97 us | 10 us |
| noise | noise.input_ff | 0.727 fF | 0.739 fF | 0.762 fF | 1 fF |
| active_current | supply.active_ua | 511 uA | | | 1000 uA at tt |
| sleep_current | supply.sleep_na | 114 nA | | | 1000 nA at tt |
| sleep_current_hot (stretch) | supply.sleep_na | | | 1969 nA | 10000 nA |
| ota_stability | loop.ota_pm_deg | 79.3 deg | 83.4 deg | 76.4 deg | 60 deg |
| agnd_stability | loop.agnd_pm_deg | 63.7 deg | 63.5 deg | 64.7 deg | 60 deg |
| buffer_stability | loop.buffer_pm_deg | 86.6 deg | 89.2 deg | 81.0 deg | 60 deg |
| model_gain | model.gain_error_pct | +0.023 % | -0.006 % | -0.002 % | within 2 % |
| sequencer_bench | seq_bench.failures | 0 | | | 0 |
| sequencer_reset | seq_reset.unknown_outputs | 0 | | | 0 |
| sequencer_route | seq_flow.route_violations | 0 | | | 0 |
| sequencer_slack | seq_flow.worst_slack_ns | 0.128 ns | | | at least 0 |
| leak_inm (own) | settle.leak_inm_na | 0.0002 nA | 0.0016 nA | 0.130 nA | 0.25 nA |
| overrange_recovery (own) | history.recovery_error_uv | 19.2 uV | 60.4 uV | 39.4 uV | 1000 uV |
| hold_settling (own) | settle.hold_error_uv | 0.06 uV | 0.05 uV | 0.47 uV | 1000 uV |
| code_step_mismatch (own) | offset.step_error_pct | -2.25 % worst of 30 samples | | | within 3 % at tt |
| code_change_hold (own) | code_timing.change_error_uv | 0.1 uV | 0.2 uV | 0.3 uV | 100 uV |
| noise_method (own) | ktc.error_pct | 1.9 % | 1.6 % | 1.7 % | within 10 % |
| model_code_step (own) | model.model_step_error_pct | -2.08 % | -2.05 % | -2.59 % | within 3 % |
| model_code8 (own) | model.code8_error_mv | 0.56 mV | 0.07 mV | 0.81 mV | 2 mV |
| model_bridge_gain (own) | model.bridge_gain_error_pct | +0.163 % | +0.114 % | -0.019 % | within 2 % |

The bridge mode's own rows, from the same run:

| row | figure | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| bridge_gain (own) | bridge.gain_error_pct | -2.20 % | -2.20 % | -2.44 % | within 3 % |
| bridge_linearity (own) | bridge.inl_pct | 0.014 % | | | 0.5 % at tt |
| bridge_offset (own) | bridge_offset.offset_mv | 3.43 mV, mean magnitude plus 3 sigma of 30 samples | | | 20 mV at tt |
| bridge_settling (own) | bridge_settle.error_uv | 49.2 uV | 55.4 uV | 82.6 uV | 1000 uV |
| bridge_kick (own) | bridge_settle.brg_kick_uv | 53.6 uV | 71.3 uV | 40.3 uV | 100 uV |
| bridge_wakeup (own) | bridge_startup.time_us | 7.97 us | 7.97 us | 7.97 us | 10 us |
| bridge_open (own) | bridge_startup.open_vout_v | 1.9 mV | 1.8 mV | 5.0 mV | 0.2 V |
| bridge_noise (own) | bridge_noise.noise_ohm | 11.0 ohm | 10.2 ohm | 12.8 ohm | 20 ohm |
| bridge_active_current (own) | bridge.active_ua | 536 uA | | | 1000 uA at tt |
| bridge_sleep_current (own) | supply.sleep_na at bridge_mode = 1 | 114 nA | | | 1000 nA at tt |

The settle bench reads code 0 after code 0, code 16 after code 0 and code 0 after code 16, each after two whole conversions at 500 kS/s, against the same conversion with its integrate half lengthened to 10 us and the INM leakage ramp removed, and the row takes the worst. The history bench clips VOUT at either end for two conversions with a sensor beyond the code range, then reads the first in-range conversion the same way. The bridge settle bench does the same at the two window ends (code 16 at Rs = 60 kohm after code 0 at 15 kohm, and back) and also lengthens each read conversion's reset half, so BRG's kick is taken against BRG settled with the plates on it. model_gain is the least-squares slope of the model's 17-code transfer against the transistors', and model_code8 their difference at code 8; model_bridge_gain compares the slopes of the model's and the transistors' bridge reads at Rs = 15, 22 and 34 kohm at code 0. The sequencer's flip-flops clock while EN is low. Of the 1969 nA power-down current at fast_hot, about 413 nA is the off leakage of BTOP's 80 um PMOS (a one-device .op at ff, 100 C). The code step and the bridge gain carry about -1.3 % from the extracted core alone: Magic finds 16.1 fF from INM to FB beyond the drawn Cf units, which the schematic reference array does not carry (doc/design_notes.rst splits it). The crossing corners, run outside CI, are recorded in doc/crossings.rst, and doc/datasheet.rst gives the datasheet.

The OTA keeps its output branch at every corner and crossing: on the one-block schematic bench (`make blocks`, or `python3 -m gibbous.blockbench gc_integrator CORNER`) each cascode carries at least 9.0 uA over the whole output range, the slew current is at least 19.9 uA, the tail current moves at most 5.2 % over its drain voltage, and the reset loop, with the reset-phase load, has at least 75.9 deg.

The drawn core (`signoff run signoff/gc_integrator.toml` in the same run, extracted): 0 DRC errors, LVS match, and a loop phase margin of 77.5 deg at tt, 77.5 deg at slow_cold and 75.3 deg at fast_hot in its own bench (core_stability), with the 4 pF hold input and the reset-phase load, the worst of the reset loop and the integrate loop at the reset level and at both ends of the output range. It is 210.0 x 114.2 um. The input pair, the NMOS mirror and the fold sources are interdigitated with a dummy finger at each end, the VSS column runs between the INM and FB columns, and the 24 Cf units sit in a ring of 24 dummy units with both plates on VSS. The planted layout fault (tests/faults/cf_unit_open.patch, four Cf units left off INM) is caught by LVS. `python3 layout/picture.py` draws doc/gc_integrator_layout.png.

![gc_integrator layout](doc/gc_integrator_layout.png)


## Sign-off

The project needs the `signoff` command, which judges every row of signoff/gibbous_cap.limits.toml and signoff/gc_integrator.limits.toml (the locked copies of the specification's corners and limits) through signoff/gibbous_cap.toml and signoff/gc_integrator.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which .ci/run prints.

Each configuration also applies its planted faults, patches under tests/faults/ that signoff applies to a copy of the tree, and passes only if the named check catches each one:

| fault | patch | caught by |
|---|---|---|
| bit0_extra_unit | a second 50 fF unit on bit 0 of the reference array | read_typ (the 17-code read at tt) |
| bit4_extra_unit | a seventeenth unit on bit 4 of the reference array | model_code_step (the real-number model's code step) |
| bit3_extra_unit | a ninth unit on bit 3 of the reference array, which the model's binary weights do not follow | model_code8 (the code-8 level, model against transistors) |
| seq_ready_early | READY clocked on the CLK fall in rtl/gc_sequencer.sv, one edge early | sequencer_bench |
| bridge_half_on_agnd | half B of the fixed part left on the capacitive mode's AGND switches in bridge reset, without its BRG switches, so only half A samples the bridge | bridge_gain (the bridge read at every corner; -51.1 % at tt with the patch applied, `signoff sim` in a scratch copy) |
| cf_unit_open | the TopMetal1 strap of each Cf row one pitch short, so 4 of the 24 drawn units are off INM | LVS of gc_integrator |

## Set-up and use

The runs need these tools on PATH and these variables. `.ci/run` checks every one of them before anything else and names each one that is missing.

| tool or variable | used for |
|---|---|
| ngspice | every bench, the model's block decks, `make blocks` and `make gmid` |
| KLayout (klayout) | the core's layout from the kit's PCells, and its DRC |
| Magic (magic), netgen | the core's extraction and LVS |
| Icarus Verilog (iverilog, vvp) | the sequencer's benches and the real-number model |
| Yosys (yosys) | the sequencer's netlist and reset test |
| OpenROAD (openroad) | the sequencer's slack report |
| signoff | sign-off |
| git, patch, make | the planted faults and the Makefile (`.ci/run` installs patch and make with apt-get where they are missing) |
| PDK_ROOT | the folder that holds ihp-sg13g2 |
| FLOW_HOME | the OpenROAD flow's Makefile, which takes the sequencer to detailed routing with its own openroad and yosys (OPENROAD_EXE and YOSYS_EXE can name others) |
| PYTHON_EXE | the flow's Python, which must import yaml. When it is unset, signoff sets it to its own Python. |

The Python code needs Python 3.11 or newer (for tomllib) with numpy, gdstk and pytest. `.ci/run` makes a virtual environment in build/venv from the python3 it finds on PATH and installs the three packages into it, because Debian's own Python (3.13 on Debian 13) refuses pip outside a virtual environment. Where that Python lacks venv, python3-venv is installed with apt-get first. build/venv/bin then goes first on PATH, so the bare `python3` of the Makefile and of the signoff configurations runs in the virtual environment. The script also works with an empty HOME, with no standard input and under `env -i` with only PATH, PDK_ROOT, FLOW_HOME, PYTHON_EXE and CI set.

On a fresh machine, run these from the project's root as root (apt-get needs it):

    bash .ci/run                                   # the tests: the tool checks, build/venv, signoff/pending, then make test
    PATH=$PWD/build/venv/bin:$PATH make signoff    # the main job: the core's layout, then signoff run on each configuration

With build/venv/bin first on PATH, `make test` (pytest, then the whole signoff run) and `make signoff` work on their own. While working on one bench, run it at one corner once the layout exists, because the macro benches simulate the extracted core:

    make layout
    signoff sim signoff/gibbous_cap.toml settle --corner tt --out build/sim/settle

This prints every figure that the bench prints and leaves its deck and log in build/sim/settle/. `--corner` takes several corners with commas, and the crossing corners through crossings/gibbous_cap.toml.

Other targets:

| target | what it does |
|---|---|
| `make gmid` | gm/ID, gm/gds, fT and Vdsat tables of sg13_lv_nmos and sg13_lv_pmos into build/gmid/ |
| `make blocks` | the one-block benches at tt, slow_cold and fast_hot |
| `make crossings` | the macro benches at the crossing corners (doc/crossings.rst) |
| `make model-records` | the model's 17-code transfer and supply ratio at each corner, into build/model/ |
| `make characterize` | the benches behind the datasheet's characteristics (startup, supply, psrr, timing, code_late, inputs) at tt, slow_cold and fast_hot, into build/characterize/ |
| `make datasheet` | the tables under doc/tables/ and the datasheet's plots, from build/signoff/gibbous_cap/spec and build/characterize/spec |
| `make area` | the macro's area by block, estimated from the schematics and the drawn core |

`make datasheet` needs matplotlib, which the virtual environment does not carry because CI draws no plots, and it stops with a message naming it where it is missing.
