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
```

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| IREF | input | 10 uA reference current, opened in power-down |
| CLK | input | 500 kHz, high is reset and hold, low is integrate |
| EN | input | enable; drives the bias and analog-ground enables directly for now |
| CODE0..CODE4 | input | reference code 0 to 16; may change only while CLK is high, at least 100 ns after its rise |
| EXC | output | sensor excitation, to one side of the sensor |
| SNS | input | the other side of the sensor, the integrator's virtual ground |
| VOUT | output | held result, valid while CLK is high; the ADC samples it just before the CLK fall |

The cells are hand-written SPICE under cells/. gibbous_cap_path holds every block but the clock generator, with the phases as ports, so that the noise bench can set each phase state statically. One-block testbenches are under benches/blocks/. `make gmid` writes gm/ID, gm/gds, fT and Vdsat tables of sg13_lv_nmos and sg13_lv_pmos at tt 27 C, ss 0 C and ff 100 C into build/gmid/.

The integrator core (gc_integrator: OTA, Cf and reset switch) is drawn by layout/gc_integrator.py with gdstk and the kit's KLayout PCells, sized from cells/gc_integrator.spice. `make layout` writes build/gds/gc_integrator.gds, which is never committed. signoff/gc_integrator.toml checks it with the kit's KLayout DRC, Magic and netgen LVS, and its own loop bench on the extracted netlist, and the macro's benches simulate that extracted netlist.

## Results

Each figure names its run: a `signoff sim signoff/gibbous_cap.toml BENCH --corner C` run of one bench at one corner, with the integrator core extracted and every other block as schematic, unless it says schematic. The noise figures are estimates from .noise analyses of each frozen state (doc/design_notes.rst), because ngspice has no periodic noise analysis.

| row | figure | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| code_step | sweep.step_error_pct | -2.62 % (Cf plane) | -2.56 % (Cf plane) | -2.29 % | within 3 % |
| read_typ | sweep.dnl_lsb | 0.0009 LSB | 0.0044 LSB | 0.0014 LSB | 0.5 LSB at tt |
| read_corners | sweep.min_step_lsb | 0.973 LSB | 0.970 LSB | 0.976 LSB | at least 0.5 LSB |
| inl (stretch) | sweep.inl_pct | 0.005 % | 0.046 % | 0.014 % | 0.5 % at tt |
| offset | offset.offset_mv | 7.0 mV, mean magnitude plus 3 sigma of 30 samples (sigma 1.97 mV) | | | 70 mV, mean plus 3 sigma at tt |
| settling | settle.error_uv | | 184 uV | | 1000 uV |
| hold_settling | settle.hold_error_uv | | 4.3 uV | | 1000 uV |
| startup | startup.time_us | 4.97 us (schematic) | 5.97 us | | 10 us |
| noise | noise.input_ff | 0.771 fF (schematic) | 0.755 fF (schematic) | 0.863 fF | 1 fF |
| active_current | supply.active_ua | 490 uA | | | 1000 uA at tt |
| sleep_current | supply.sleep_na | 28 nA | | | 1000 nA at tt |
| ota_stability | loop.ota_pm_deg | 77.3 deg (schematic) | | 66.4 deg | 60 deg |
| agnd_stability | loop.agnd_pm_deg | 63.7 deg (schematic) | | 65.3 deg | 60 deg |
| buffer_stability | loop.buffer_pm_deg | 84.3 deg (schematic) | | 79.5 deg | 60 deg |
| code_step_mismatch (own) | gain_mc.step_error_pct | -2.23 % worst of 30 samples (-1.88 % best, sigma 0.10 %) | | | within 3 % in every sample at tt |
| code_change_hold (own) | code_timing.change_error_uv | 0.1 uV | | | 100 uV |
| noise_method (own) | ktc.error_pct | 1.9 % | 1.6 % | 1.7 % | within 10 % |

The same mismatch run puts the follower's offset (AGND against AGNDQ) at 0.27 mV sigma, 1.42 mV sigma at VOUT. The code step carries about -2 % from the extracted core alone: Magic finds 21.5 fF from INM to FB in the drawn Cf array (the fringe of each unit's top plate), which the schematic reference array does not carry. The tt and slow_cold sweep figures were taken before the Cf array's Metal5 plane became straps, which moved fast_hot from -2.94 % to -2.29 %. Empty cells were not run at that corner while designing; `signoff run` runs every row at every corner that the lock names.

The drawn core (`signoff run signoff/gc_integrator.toml`, extracted): 0 DRC errors, LVS match, and a loop phase margin of 70.7 deg at tt, 74.5 deg at slow_cold and 64.0 deg at fast_hot in its own bench (core_stability). It is 151.9 x 105.4 um. The input pair, the NMOS mirror and the fold sources are interdigitated with a dummy finger at each end, and the 24 Cf units sit in a ring of 24 dummy units with both plates on VSS. The planted layout fault (tests/faults/cf_unit_open.patch, four Cf units left off INM) is caught by LVS. `python3 layout/picture.py` draws doc/gc_integrator_layout.png.

![gc_integrator layout](doc/gc_integrator_layout.png)

The whole macro simulates at about 5 s of CPU per simulated microsecond at tt (the sweep, 39 us, about 3 minutes a corner).

## Sign-off

The project needs the `signoff` command, which judges every row of signoff/gibbous_cap.limits.toml and signoff/gc_integrator.limits.toml (the locked copies of the specification's corners and limits) through signoff/gibbous_cap.toml and signoff/gc_integrator.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which .ci/run prints.

## Set-up and use

On a fresh machine with the kit, ngspice, KLayout, Magic, netgen and signoff installed:

    make signoff    # the main job: the core's layout, then signoff run on each configuration
    make test       # the tests: pytest, then the whole signoff run

.ci/run installs numpy, scipy, pytest and gdstk and runs `make test`.
