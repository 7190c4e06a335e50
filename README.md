# gibbous-cap

gibbous-cap is a hard macro for IHP SG13G2 that reads a capacitive humidity sensor against an on-chip programmable reference capacitor and hands the die's ADC a held voltage of nominally 0.5 mV/fF. It is a switched-capacitor charge integrator: in reset the integrator output is shorted to its input, which auto-zeroes the OTA, and in integrate the sensor is driven from analog ground up to VDD while the selected reference plates are driven from analog ground down to VSS. The net charge lands on a 1.2 pF feedback capacitor, so

    VINT = AGND - (Cs - Cref) * AGND / Cf,   Cref = 2.8 pF + CODE * 50 fF,   AGND = VDD/2

and one code step moves the output by 25 mV at 1.2 V. Because both excitations are taken from VDD/2, a slow supply change cancels at balance. It runs from 1.14 to 1.26 V on sg13_lv devices over 0 to 100 C at 500 kS/s.

## Blocks

```
 IREF -> gc_bias -> IB_OTA, IB_AGND, IB_SH
 EN   -> gc_agnd  -> AGNDQ (quiet reference of the OTA and S/H), AGND (plates and EXC)
 CLK  -> gc_clockgen -> RST, RSTD, INT, SHE and complements
 CODE -> gc_refarray (56 + 31 units of 50 fF on SNS, EXC driver)
 SNS  -> gc_integrator (folded-cascode OTA, Cf, reset T-switch) -> VINT
 VINT -> gc_sample_hold (flip-around on 3 pF, two-stage buffer) -> VOUT -> ADC 2 pF
 EN, CLK -> gc_sequencer -> BIAS_EN, AGND_EN, HOLD, READY
```

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| IREF | input | 10 uA reference current, opened in power-down |
| CLK | input | 500 kHz, high is reset and hold, low is integrate |
| EN | input | enable; low is power-down and resets the wake-up sequencer |
| CODE0..CODE4 | input | reference code 0 to 16; may change only while CLK is high, at least 100 ns after its rise |
| EXC | output | sensor excitation, to one side of the sensor |
| SNS | input | the other side of the sensor, the integrator's virtual ground |
| VOUT | output | held result, valid while CLK is high; the ADC samples it just before the CLK fall |
| READY | output | high from the CLK rise that starts the first valid hold after EN, 5 to 7 us after EN; low in power-down |

The cells are hand-written SPICE under cells/, except cells/gc_sequencer.spice, which `make sequencer-netlist` (rtl/seq/netlist.py) writes from rtl/gc_sequencer.sv synthesised onto the kit's standard cells, so the sequencer runs at transistor level in every macro bench. It is 16 kit cells, a small part of the macro's devices, so d_cosim is not needed for CPU time, and the transistor-level cells also show its power-down leakage and its drive into the analog enables. gibbous_cap_path holds every block but the clock generator, with the phases as ports, so that the noise bench can set each phase state statically. One-block testbenches are under benches/blocks/. `make gmid` writes gm/ID, gm/gds, fT and Vdsat tables of sg13_lv_nmos and sg13_lv_pmos at tt 27 C, ss 0 C and ff 100 C into build/gmid/.

The integrator core (gc_integrator: OTA, Cf and reset switch) is drawn by layout/gc_integrator.py with gdstk and the kit's KLayout PCells, sized from cells/gc_integrator.spice. `make layout` writes build/gds/gc_integrator.gds, which is never committed. signoff/gc_integrator.toml checks it with the kit's KLayout DRC, Magic and netgen LVS, and its own loop bench on the extracted netlist, and the macro's benches simulate that extracted netlist.

## Results

The figures come from the `.ci/run` of commit 3c41a3a on a clean clone with an empty HOME; the commits after it change only documents (the README, the datasheet and the crossing record). It exited 0 after 21.3 minutes of wall time on 8 cores (the gibbous_cap spec check 963 s, its planted faults 293 s; the run of fb71e4c before it took 17.7 minutes), within the 30 minutes that CI is allowed, and both configurations ended SIGNOFF PASS. The integrator core is simulated as its Magic extraction and every other block as its schematic; signoff labels such figures "on the schematic" because the other blocks are schematic. The noise figures are estimates from .noise analyses of each frozen state (doc/design_notes.rst), because ngspice has no periodic noise analysis. The longest deck is the sweep, about 3 minutes a corner, and the whole macro simulates at about 5 s of CPU per simulated microsecond.

| row | figure | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| code_step | sweep.step_error_pct | -1.99 % | -1.99 % | -2.26 % | within 3 % |
| read_typ | sweep.dnl_lsb | 0.0014 LSB | | | 0.5 LSB at tt |
| read_corners | sweep.min_step_lsb | 0.979 LSB | 0.975 LSB | 0.970 LSB | at least 0.5 LSB |
| inl (stretch) | sweep.inl_pct | 0.007 % | | | 0.5 % at tt |
| offset | offset.offset_mv | 7.9 mV, mean magnitude plus 3 sigma of 30 samples | | | 70 mV at tt |
| settling | settle.error_uv | 255 uV | 164 uV | 956 uV | 1000 uV |
| startup | startup.time_us | 7.97 us | 7.97 us | 7.97 us | 10 us |
| noise | noise.input_ff | 0.778 fF | 0.765 fF | 0.867 fF | 1 fF |
| active_current | supply.active_ua | 494 uA | | | 1000 uA at tt |
| sleep_current | supply.sleep_na | 84 nA | | | 1000 nA at tt |
| sleep_current_hot (stretch) | supply.sleep_na | | | 1329 nA | 10000 nA |
| ota_stability | loop.ota_pm_deg | 76.4 deg | 95.6 deg | 66.5 deg | 60 deg |
| agnd_stability | loop.agnd_pm_deg | 63.7 deg | 63.5 deg | 65.3 deg | 60 deg |
| buffer_stability | loop.buffer_pm_deg | 87.5 deg | 90.1 deg | 82.3 deg | 60 deg |
| model_gain | model.gain_error_pct | 0.0002 % | 0.003 % | -0.139 % | within 2 % |
| sequencer_bench | seq_bench.failures | 0 | | | 0 |
| sequencer_reset | seq_reset.unknown_outputs | 0 | | | 0 |
| sequencer_route | seq_flow.route_violations | 0 | | | 0 |
| sequencer_slack | seq_flow.worst_slack_ns | 0.123 ns | | | at least 0 |
| hold_settling (own) | settle.hold_error_uv | 9.7 uV | 4.4 uV | 85 uV | 1000 uV |
| code_step_mismatch (own) | gain_mc.step_error_pct | -2.23 % worst of 30 samples | | | within 3 % at tt |
| code_change_hold (own) | code_timing.change_error_uv | 0.4 uV | 0.1 uV | 0.3 uV | 100 uV |
| noise_method (own) | ktc.error_pct | 1.9 % | 1.6 % | 1.7 % | within 10 % |
| model_code_step (own) | model.model_step_error_pct | -1.99 % | -2.00 % | -2.44 % | within 3 % |

The model bench's macro deck starts the way the benches start, so the code-0 conversion that it compares with the model is the first after the wake, and that conversion's settling sets model_gain at fast_hot (-0.139 %, model against extracted core). The planted faults were caught in the same run: bit0_extra_unit by read_typ (1.00 LSB), bit4_extra_unit by model_code_step (+3.66 to +4.14 %) and seq_ready_early by sequencer_bench (27 failures). The sequencer's flip-flops clock while EN is low: the power-down current at tt is 84 nA with CLK running (52 nA of it from those flip-flops) and 32 nA with CLK stopped (`signoff sim ... supply --corner tt`, before the buffer's gain fix). The settling row is the worst of code 0 after the wake, code 16 after code 0 and code 0 after code 16; the last sets it at fast_hot, with 44 uV to spare (doc/datasheet.rst). The earlier gain_mc mismatch run put the follower's offset (AGND against AGNDQ) at 0.27 mV sigma, 1.42 mV sigma at VOUT. The code step carries about -2 % from the extracted core alone: Magic finds 21 fF from INM to FB in the drawn Cf array (the fringe of each unit's top plate), which the schematic reference array does not carry. The crossing corners, run outside CI, are recorded in doc/crossings.rst, and doc/datasheet.rst gives the datasheet.

The drawn core (`signoff run signoff/gc_integrator.toml`, extracted): 0 DRC errors, LVS match, and a loop phase margin of 70.7 deg at tt, 74.5 deg at slow_cold and 64.0 deg at fast_hot in its own bench (core_stability). It is 151.9 x 105.4 um. The input pair, the NMOS mirror and the fold sources are interdigitated with a dummy finger at each end, and the 24 Cf units sit in a ring of 24 dummy units with both plates on VSS. The planted layout fault (tests/faults/cf_unit_open.patch, four Cf units left off INM) is caught by LVS. `python3 layout/picture.py` draws doc/gc_integrator_layout.png.

![gc_integrator layout](doc/gc_integrator_layout.png)

The whole macro simulates at about 5 s of CPU per simulated microsecond at tt (the sweep, 39 us, about 3 minutes a corner).

## Sign-off

The project needs the `signoff` command, which judges every row of signoff/gibbous_cap.limits.toml and signoff/gc_integrator.limits.toml (the locked copies of the specification's corners and limits) through signoff/gibbous_cap.toml and signoff/gc_integrator.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which .ci/run prints.

Each configuration also applies its planted faults, patches under tests/faults/ that signoff applies to a copy of the tree, and passes only if the named check catches each one:

| fault | patch | caught by |
|---|---|---|
| bit0_extra_unit | a second 50 fF unit on bit 0 of the reference array | read_typ (the 17-code read at tt) |
| bit4_extra_unit | a seventeenth unit on bit 4 of the reference array | model_code_step (the real-number model's code step) |
| seq_ready_early | READY clocked on the CLK fall in rtl/gc_sequencer.sv, one edge early | sequencer_bench |
| cf_unit_open | the TopMetal1 strap of each Cf row one pitch short, so 4 of the 24 drawn units are off INM | LVS of gc_integrator |

## Set-up and use

On a fresh machine with the kit, ngspice, KLayout, Magic, netgen and signoff installed:

    make signoff    # the main job: the core's layout, then signoff run on each configuration
    make test       # the tests: pytest, then the whole signoff run

Other targets: `make gmid` (gm/ID tables), `make crossings` (the crossing corners), `make model-records` (the model's 17-code transfer and supply ratio at each corner, into build/model/) and `make datasheet` (the datasheet's plots from the last signoff run; it needs matplotlib).

.ci/run installs numpy, scipy, pytest and gdstk and runs `make test`.
