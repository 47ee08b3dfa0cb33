# Felspar-Ramp

Felspar-Ramp is an 8-bit, 20 MS/s current-steering ramp DAC for the column-parallel single-slope converters of an image sensor, in IHP SG13G2 on the 1.2 V sg13_lv devices. A segmented PMOS cascode array (fifteen unary cells of 16 units and binary cells of 8, 4, 2 and 1) steers its current into a summing node that a flipped-voltage-follower current buffer holds near 0.35 V, so every source sees the same drain voltage at every code. The buffer's NMOS mirror is folded through a PMOS cascode mirror with a gain-boosted output cascode into a kit rppd load, which drives the 1 pF of the column comparators. The ramp runs from a pedestal of about 0.1 V over a 0.5 V full scale. The DAC sleeps between rows and wakes within a few hundred nanoseconds.

```
 CODE,CLK,RST_N        seg[18:0]                     SUM ~0.35 V          IOUT                 OUT
 --> ramp_logic --> 19 x ramp_driver --> ramp_core: array -> switches -> follower --> ramp_output --> rppd || 1 pF
                                            ^  VBP, VBPC           DUMP ^  VBN, VBNF, VBNC,  ^ VBPF, VBNS
 IREF, PD ----------------------------> ramp_bias ------------------------ VBNK, VBPF -------+
```

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | bias, array, buffer, output stage |
| VDDD | supply | 1.08 to 1.32 V | logic and latch drivers |
| VSS | ground | 0 | one ground for both supplies |
| IREF | in | about 0.77 V at tt | 10 uA sourced into the pin from the reference's own supply, in every mode |
| PD | in | VDDD logic | power-down, active high |
| RST_N | in | VDDD logic | resets the register to code 0 |
| CLK | in | VDDD logic | 20 MHz; the code is taken on the rising edge and reaches the switches on the next falling edge |
| CODE[7:0] | in | VDDD logic | binary code |
| OUT | out | about 0.1 to 0.6 V at tt | ramp into the 1 pF comparator line |

## Results

Figures from the schematic (no layout is drawn yet), made by `.ci/run` (`make check`, which runs `signoff run signoff/felspar_ramp.toml`) on a clean clone of commit 06fd0ba. Worst of the four corners (tt; ss_hot and ss_cold at 1.08 V, 85 C and -20 C; ff_hot at 1.32 V, 85 C) and, where the row asks for it, of 30 fixed-seed mismatch samples.

| row | limit | tt | worst | where | status |
|---|---|---|---|---|---|
| segment INL (output path included) | at most 0.8 LSB | 1.01 | 3.44 | ss_cold, sample 26 | pending |
| segment DNL | at most 0.5 LSB | 0.47 | 5.66 | ss_cold, sample 9 | pending |
| input impedance at 10 MHz | at most 25 Ohm | 12.3 | 18.1 | ss_hot | met |
| phase margin, every local loop | at least 45 deg | 63.6 | 61.9 | ss_cold | met |
| full-scale step to 0.5 LSB | at most 40 ns | 44.6 | 62.4 | ss_cold | pending |
| wake-up to 1 LSB | at most 300 ns | 206 | 352 | ss_cold | pending |
| power-down current | at most 2 uA | 0.06 | 1.32 | ff_hot | met |
| active power, full ramp | at most 0.9 mW | 0.845 | | tt only | met |
| whole-ramp INL | at most 0.8 LSB | 0.080 | | tt only | met |
| whole-ramp DNL | at most 0.5 LSB | 0.011 | 0.142 | ss_cold | met |

The segment rows use the nineteen cell currents into the held summing node and the output path's transfer at codes 0, 64, 128, 192 and 255, both from the same operating point and mismatch sample. The whole ramp is the complete circuit with its logic running in Icarus through ngspice's d_cosim, 13.5 us at 20 MS/s, one ngspice thread, about 9 minutes at tt. Power counts VDDA and VDDD over the ramp; the logic's own register and decoder draw nothing in the cosimulation, so only its output buffers, the clock tree and the drivers are in the VDDD figure. The rows not yet met, the model, the logic's benches and flow, and the layout are listed in signoff/pending.

## Sign-off

The project needs the `signoff` command, installed on the machine and described by `signoff help`. It runs the benches in benches/ at the corners of signoff/felspar_ramp.limits.toml, an exact copy of the locked limits, and holds each figure to its row. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists every row not yet met with its reason and best figure, and every part of the specification not built yet.

The test command is `make check`: the measurement tests, then `signoff run signoff/felspar_ramp.toml` whole. `.ci/run` installs what it needs and runs it. On this 8-core machine the whole CI run of commit 06fd0ba took 1125 s.

## Use

On a fresh machine with the kit, ngspice, Icarus and signoff:

    make ramp    # the whole circuit at tt: a full 20 MS/s ramp, its INL, DNL and power, and build/ramp_tt.png
    make test    # the measurement tests

| folder | contents |
|---|---|
| spice/ | one block a file: ramp_bias, ramp_core (array, switches and follower), ramp_output, ramp_driver, and the top felspar_ramp |
| rtl/ | the segment decoder and retiming register, and the wrapper that ngspice's d_cosim runs in Icarus |
| benches/ | one ngspice deck for each figure |
| meas/ | linearity, ramp sampling, settling and plots in Python, with their tests in tests/ |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | design review and design notes |

The Python measurements need numpy; the tests need pytest and the plots matplotlib.
