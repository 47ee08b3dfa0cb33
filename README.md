# Felspar-Ramp

Felspar-Ramp is an 8-bit, 20 MS/s current-steering ramp DAC for the column-parallel single-slope converters of an image sensor, in IHP SG13G2 on the 1.2 V sg13_lv devices. A segmented PMOS cascode array (fifteen unary cells of 16 units and binary cells of 8, 4, 2 and 1) steers its current into a summing node that a flipped-voltage-follower current buffer holds near 0.29 V at tt, so every source sees the same drain voltage at every code. Cells that are not steered into the summing node go to a dump node held at about the same level. The buffer's NMOS mirror is folded through a PMOS cascode mirror with a gain-boosted output cascode into a kit rppd load, which drives the 1 pF of the column comparators. The ramp runs from a pedestal of about 0.1 V over a 0.5 V full scale. The DAC sleeps between rows and wakes within a few hundred nanoseconds.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 CODE,CLK,RST_N        seg[18:0]                     SUM ~0.29 V          IOUT                 OUT
 --> ramp_logic --> 19 x ramp_driver --> ramp_core: array -> switches -> follower --> ramp_output --> rppd || 1 pF
                                            ^  VBP, VBPC           DUMP ^  VBN, VBNF, VBNC,  ^ VBPF, VBNO, VBNOC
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

## Drawn core

ramp_core (the unit array, the switch pairs and the follower) is drawn by layout/ramp_core.py from the kit's PCells. The 255 units and their cascodes sit in an 18 by 18 grid inside a ring of dummies. Each unary cell is four quarter-turn groups of four units with equal first and second moments, so linear and quadratic gradients cancel, and the binary cells are at the centre. The switch pairs sit in their own n-wells beside the array, and M3 and M5 are interdigitated between dummies with their cascodes laid out the same way. The block is DRC clean with the kit's KLayout deck and matches its schematic in LVS, and every bench simulates its capacitance-only extraction. The GDS is built by `make layout` and is never committed.

![ramp_core layout](layout/ramp_core.png)

## Results

Figures from `.ci/run` (`make check`) on a clean clone of commit 763fb64, which ended SIGNOFF OPEN for felspar_ramp (every row met but the segment INL, which stands in signoff/pending) and SIGNOFF PASS for ramp_core. Every transistor bench simulates ramp_core from its capacitance-only extraction and ramp_bias, ramp_output and the drivers from their schematics with estimated wire loads. The corners are tt; ss_hot and ss_cold at 1.08 V, 85 C and -20 C with wcs passives; ff_hot at 1.32 V and 85 C with bcs passives. The segment rows take the worst of 30 fixed-seed mismatch samples, the model row the worst of 3.

| row | limit | tt | ss_hot | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|---|
| segment INL (output path included), LSB | at most 0.8 | 0.93 | 1.00 | 1.11 | 1.03 | extracted core | pending |
| segment DNL, LSB | at most 0.5 | 0.15 | 0.13 | 0.17 | 0.13 | extracted core | met |
| input impedance at 10 MHz, Ohm | at most 25 | 10.0 | 14.4 | 8.3 | 14.1 | extracted core | met |
| phase margin, every local loop, deg | at least 45 | 56.9 | 58.2 | 56.1 | 58.9 | extracted core | met |
| full-scale step to 0.5 LSB, ns | at most 40 | 29.7 | 37.4 | 33.8 | 25.8 | extracted core | met |
| wake-up to 1 LSB, ns | at most 300 | 201 | 197 | 168 | 253 | extracted core | met |
| power-down current on VDDA, uA | at most 2 | 0.071 | 0.096 | 0.005 | 1.81 | extracted core | met |
| active power over a full ramp, mW | at most 0.9 | 0.884 | | | | extracted core | met |
| whole-ramp INL, LSB | at most 0.8 | 0.117 | | | | extracted core | met |
| whole-ramp DNL, LSB | at most 0.5 | 0.048 | 0.106 | 0.137 | 0.017 | extracted core | met |
| model INL against the transistor ramp, LSB | at most 0.2 | 0.067 | | | | model and extracted core | met |
| logic testbench failures | 0 | 0 | | | | RTL and model in Icarus | met |
| unknown outputs after reset | 0 | 0 | | | | RTL in Icarus | met |
| setup slack, slow Liberty corner, 5 % derate, ns | at least 0 | 24.1 | | | | routed netlist | met |
| hold slack, fast Liberty corner, 5 % derate, ns | at least 0 | 0.272 | | | | routed netlist | met |
| router and antenna violations | 0 | 0 | | | | routed netlist | met |

The logic, reset and flow rows simulate no corner; signoff files them under tt, and the flow times the routed logic at the kit's slow and fast Liberty corners itself. The project's own rows were met in the same run: the power-down current at ff_hot with VDDD at 1.08 V (1.81 uA), and the segment rows without mismatch with the supplies apart (INL 0.35 LSB and DNL 0.009 LSB at ff_hot with VDDD at 1.08 V; INL 0.12 LSB and DNL 0.003 LSB at ss_cold with VDDD at 1.32 V). signoff/ramp_core.toml signed off the drawn core in the same run with SIGNOFF PASS: DRC clean, LVS matched, 46,795 um2 drawn, its input impedance 14.4 Ohm worst, and its planted layout fault caught by LVS. The three whole-circuit faults were caught: the level-shift bypass left out (stability row), the binary MSB line outside the reset (reset row) and the 1-unit line taken round the register (model row).

The segment rows use the nineteen cell currents into the held summing node and the output path's transfer at codes 0, 64, 128, 192 and 255, all from one DC sweep in one mismatch sample. The array alone reached 0.25 to 0.31 LSB INL worst of 30 in the CI run of commit 445ff66 (doc/notes.rst, Linearity budget), and neither the array nor its VBP and VBPC references have changed since, so the open INL row is the output path's. The whole ramp is the complete circuit with its logic running in Icarus through ngspice's d_cosim, 13.5 us at 20 MS/s from 400 ns after power-down is released. Power counts VDDA and VDDD over the ramp; the logic's own register and decoder draw nothing in the cosimulation, so only its output buffers, the clock tree and the drivers are in the VDDD figure. The datasheet gives the same run's figures with their typical values, and the linearity of all 120 samples through the real-number model.

That run took 3024 s of wall time and 264 CPU-minutes on 8 cores (`time .ci/run` with an empty HOME, nothing else running): 1998 s for the spec rows, 997 s for the faults, and about half a minute for ramp_core. One extracted ramp took 16 to 23 minutes of one thread, a model sample 14 to 15 minutes for its ramp beside 10 to 11 for its holds, a wake-up run 5 to 8 minutes, the power-down run at ss_cold 14 minutes and a segment sample about 17 s. The run of commit a4f7b90 gave every figure the same, to the last printed digit. CI misses its aims of 30 minutes and 150 CPU-minutes; that, and the open INL row, are listed in signoff/pending, and the attempts in doc/notes.rst.

## Sign-off

The project needs the `signoff` command, installed on the machine and described by `signoff help`. It runs the benches in benches/ at the corners of signoff/felspar_ramp.limits.toml, an exact copy of the locked limits, and holds each figure to its row. signoff/ramp_core.toml signs off the drawn core alone (DRC, LVS, extraction, its input impedance at the four corners and a planted layout fault). Only the last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists every row not yet met with its reason and best figure, and every part of the specification not built yet.

The test command is `make check`: the measurement tests, then `signoff run` whole on each configuration in signoff/. `.ci/run` installs what it needs, runs it, and prints its wall and CPU time.

## Use

On a fresh machine with the kit (PDK_ROOT), ngspice, Icarus, KLayout's Python module and signoff:

    make test       # the measurement tests, installing numpy, pytest and matplotlib where missing
    make ramp       # the whole circuit at tt: a full 20 MS/s ramp, its INL, DNL and power, and build/ramp_tt.png
    make layout     # build/layout/ramp_core.gds; make layout-plot redraws layout/ramp_core.png
    make crossings  # each block's shortest bench at the crossing corners of benches/crossings.toml, once
    make flow       # ramp_logic through the kit's stock OpenROAD flow, with its slacks and violations
    make interface  # the latch drivers' clock load, insertion delay, set-up and hold at five corners
    make model-linearity  # segment INL and DNL through the real-number model, 30 samples at each corner
    make noise      # the output noise estimate from .noise at codes 0, 128 and 255
    make datasheet RUN=build/signoff/felspar_ramp COMMIT=... RUN_COMMAND=...  # the datasheet's tables, model linearity and plots from a run

`make ramp` prints a line each time the code's four MSBs change, taken from the run log while ngspice runs.

| folder | contents |
|---|---|
| spice/ | one block a file: ramp_bias, ramp_core (array, switches and follower), ramp_output, ramp_driver, and the top felspar_ramp, which holds kit devices and an instance of ramp_logic |
| rtl/ | the segment decoder and retiming register, its routed netlist (written by the flow), and the wrapper that ngspice's d_cosim runs in Icarus |
| model/ | the real-number model, its ramp bench, the logic's testbench and reset test, and the model bench that compares it with a transistor ramp |
| flow/ | the ORFS configuration, constraints and script of the logic |
| layout/ | the klayout.db script of ramp_core, its plot script and the plot |
| benches/ | one ngspice deck for each figure, the includes they share (the logic's Icarus stand-in among them), and the crossing corners |
| meas/ | linearity, ramp sampling, settling, the converged-log check and plots in Python, with their tests in tests/ |
| signoff/ | the two configurations, the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review and design notes |

The Python measurements need numpy; the tests need pytest and the plots matplotlib. The flow needs OpenROAD Flow Scripts in FLOW_HOME.
