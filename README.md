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

No figure of the whole macro has been measured yet. The blocks are first cuts, and the macro benches (sweep, offset, settle, startup, noise, supply, loop) are not written yet, so every binding row stands open in signoff/pending with its reason. The block figures below come from the schematic, in one-block decks run outside signoff.

| block | figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| gc_clockgen | td and tn (both edges) | 8.0 ns | 8.9 ns | 8.4 ns | a stand-alone transient of gc_clockgen.spice, CLK through 1 kohm |
| gc_bias | sink current, each client | 10.0 uA | 9.97 to 10.04 uA | not printed | an .op of gc_bias.spice with 0.4 to 0.8 V on the sinks |

## Sign-off

The project needs the `signoff` command, which judges every row of signoff/gibbous_cap.limits.toml (the locked copy of the specification's corners and limits) through signoff/gibbous_cap.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Set-up and use

On a fresh machine with the kit, ngspice and signoff installed:

    make signoff    # the main job: signoff run signoff/gibbous_cap.toml
    make test       # the tests: pytest, then the whole signoff run

.ci/run installs numpy, scipy and pytest and runs `make test`.
