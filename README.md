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
 VINT -> gc_sample_hold (flip-around, two-stage buffer) -> VOUT -> ADC 2 pF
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

The cells are hand-written SPICE under cells/ (gc_refarray.spice is written by tools/gen_refarray.py). One-block testbenches are under benches/blocks/.

## Results

Every figure below comes from the schematic (no layout is drawn yet). The sweep figures come from `signoff run signoff/gibbous_cap.toml`, whose sweep bench reads the 3.2 pF sensor against codes 0 to 16 at 500 kS/s.

| row | figure | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| code_step | sweep.step_error_pct | -0.21 % | -0.46 % | -0.11 % | within 3 % |
| read_typ | sweep.dnl_lsb | 0.0009 LSB | 0.005 LSB | 0.013 LSB | 0.5 LSB at tt |
| read_corners | sweep.min_step_lsb | 0.997 LSB | 0.990 LSB | 0.997 LSB | at least 0.5 LSB |
| inl (stretch) | sweep.inl_pct | 0.004 % | 0.056 % | 0.064 % | 0.5 % at tt |
| | held output, code 0 to code 16 | 0.400 to 0.799 V | 0.514 to 0.892 V | 0.237 to 0.656 V | |
| | AGNDQ movement from auto-zero to sampling, code 0 / code 16 | 41 / 46 uV | 22 / 36 uV | 64 / 58 uV | |

The offset, settling, startup, noise, supply and loop benches are not written yet, so those rows stand open in signoff/pending. Figures from one-block schematic benches (benches/blocks/, run outside signoff at each corner) are kept in doc/design_notes.rst.

The whole macro simulates at about 4.6 s of CPU per simulated microsecond at tt (the sweep, 39 us, took 178 s). The longest deck is the sweep, at about 3 minutes a corner, and the whole `signoff run` with its planted fault took 5.5 minutes of wall time on 8 cores.

## Sign-off

The project needs the `signoff` command, which judges every row of signoff/gibbous_cap.limits.toml (the locked copy of the specification's corners and limits) through signoff/gibbous_cap.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Set-up and use

On a fresh machine with the kit, ngspice and signoff installed:

    make signoff    # the main job: signoff run signoff/gibbous_cap.toml
    make test       # the tests: pytest, then the whole signoff run

.ci/run installs numpy, scipy and pytest and runs `make test`.
