# Felspar-Ramp

Felspar-Ramp is an 8-bit, 20 MS/s current-steering ramp DAC for the column-parallel single-slope converters of an image sensor, in IHP SG13G2 on the 1.2 V sg13_lv devices. A segmented PMOS cascode array (fifteen unary cells of 16 units and binary cells of 8, 4, 2 and 1) steers its current into a summing node that a flipped-voltage-follower current buffer holds near 0.39 V at tt, so every source sees the same drain voltage at every code. Cells that are not steered into the summing node go to a dump node held at about the same level. The buffer's NMOS mirror copies a quarter of its current into a PMOS cascode mirror of ratio 8, which runs between about 10 and 35 uA, and a gain-boosted output cascode passes the mirror's output, less a fixed sink, into a kit rppd load, which drives the 1 pF of the column comparators. The ramp runs from a pedestal of about 0.1 V over a 0.5 V full scale. The DAC sleeps between rows and wakes within a few hundred nanoseconds.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 CODE,CLK,RST_N        seg[18:0]                     SUM ~0.39 V          IOUT                 OUT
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
| IREF | in | about 0.36 V at tt, below 0.45 V at every corner | 10 uA sourced into the pin from the reference's own supply, in every mode |
| PD | in | VDDD logic | power-down, active high |
| RST_N | in | VDDD logic | resets the register to code 0 |
| CLK | in | VDDD logic | 20 MHz; the code is taken on the rising edge and reaches the switches on the next falling edge |
| CODE[7:0] | in | VDDD logic | binary code |
| OUT | out | about 0.1 to 0.6 V at tt | ramp into the 1 pF comparator line |

## Drawn core

ramp_core (the unit array, the switch pairs and the follower) is drawn by layout/ramp_core.py from the kit's PCells. The 255 units and their cascodes sit in an 18 by 18 grid inside a ring of dummies. Each unary cell is four quarter-turn groups of four units with equal first and second moments, so linear and quadratic gradients cancel, and the binary cells are at the centre. The switch pairs sit in their own n-wells beside the array, and M3 and M5 are interdigitated between dummies with their cascodes laid out the same way. The block is DRC clean with the kit's KLayout deck and matches its schematic in LVS, and every bench simulates its capacitance-only extraction. The GDS is built by `make layout` and is never committed.

![ramp_core layout](layout/ramp_core.png)

## Results

Figures from `.ci/run` (`make check`) on a clean clone of commit b36a5e7, with an empty HOME, written into the table by `make datasheet`. That run ended SIGNOFF PASS for felspar_ramp and SIGNOFF PASS for ramp_core. The present tree has the same circuit and benches, with the model_start row added after that run. Every transistor bench simulates ramp_core from its capacitance-only extraction and ramp_bias, ramp_output and the drivers from their schematics with estimated wire loads. The corners are tt; ss_hot and ss_cold at 1.08 V, 85 C and -20 C with wcs passives; ff_hot at 1.32 V and 85 C with bcs passives. The segment rows take the worst of 30 fixed-seed mismatch samples and the model row the worst of 3, and the typical column gives the worst of the tt samples, as the datasheet does.

<!-- generated results by meas/datasheet.py through make datasheet, from the sign-off run of commit b36a5e7 (build/signoff/felspar_ramp); do not edit -->

| parameter | limit | typical (tt) | worst | at | state | source |
|---|---|---|---|---|---|---|
| INL from the segment currents | at most 0.8 LSB | 0.423 LSB (worst of 30) | 0.525 LSB | ss_cold sample 26 | met | extracted core, schematic bias and output |
| INL from the segment currents, stretch goal | at most 0.5 LSB | 0.423 LSB (worst of 30) | 0.525 LSB | ss_cold sample 26 | missed (stretch goal) | extracted core, schematic bias and output |
| DNL from the segment currents | at most 0.5 LSB | 0.197 LSB (worst of 30) | 0.221 LSB | ss_cold sample 10 | met | extracted core, schematic bias and output |
| summing-node input impedance at 10 MHz | at most 25 Ohm | 9.49 Ohm | 15.1 Ohm | ff_hot | met | extracted core, schematic bias and output |
| phase margin, every local loop | at least 45 deg | 53.8 deg | 52.9 deg | ss_cold | met | extracted core, schematic bias and output |
| full-scale step to 0.5 LSB, both directions | at most 40 ns | 31.6 ns | 38.5 ns | ss_hot | met | extracted core, schematic bias, output and drivers |
| wake-up at mid-scale to 1 LSB | at most 300 ns | 212 ns | 241 ns | ff_hot | met | extracted core, schematic bias, output and drivers |
| wake-up, stretch goal | at most 150 ns | 212 ns | 241 ns | ff_hot | missed (stretch goal) | extracted core, schematic bias, output and drivers |
| VDDA current in power-down | at most 2 uA | 0.0675 uA | 1.5 uA | ff_hot | met | extracted core, schematic bias, output and drivers |
| active power, full 20 MS/s ramp | at most 0.9 mW | 0.879 mW | 0.879 mW | tt | met | extracted core, schematic bias, output and drivers |
| INL of the whole ramp | at most 0.8 LSB | 0.0717 LSB | 0.0717 LSB | tt | met | extracted core, schematic bias, output and drivers |
| DNL of the whole ramp | at most 0.5 LSB | 0.0638 LSB | 0.127 LSB | ss_cold | met | extracted core, schematic bias, output and drivers |
| model INL against the transistor ramp, worst difference | at most 0.2 LSB | 0.0732 LSB (worst of 3) | 0.0732 LSB | tt sample 1 | met | model |
| logic testbench failures | at most 0 | 0 | 0 | no corner | met | RTL in Icarus |
| unknown outputs after reset | at most 0 | 0 | 0 | no corner | met | RTL in Icarus |
| setup slack, slow corner, 5 % derate | at least 0 ns | no tt run | 24.1 ns | slow Liberty corner | met | routed netlist, OpenSTA |
| hold slack, fast corner, 5 % derate | at least 0 ns | no tt run | 0.272 ns | fast Liberty corner | met | routed netlist, OpenSTA |
| router and antenna violations | at most 0 | 0 | 0 | no corner | met | routed netlist, OpenSTA |

The design's own rows:

| parameter | limit | typical (tt) | worst | at | state | source |
|---|---|---|---|---|---|---|
| VDDA current in power-down, VDDA 1.32 V, VDDD 1.08 V | at most 2 uA | no tt run | 1.5 uA | ff_hot vddd=1.08 | met | extracted core, schematic bias, output and drivers |
| INL from the segment currents, VDDA 1.32 V, VDDD 1.08 V | at most 0.8 LSB | no tt run | 0.0701 LSB | ff_hot vddd=1.08 | met | extracted core, schematic bias and output |
| DNL from the segment currents, VDDA 1.32 V, VDDD 1.08 V | at most 0.5 LSB | no tt run | 0.00202 LSB | ff_hot vddd=1.08 | met | extracted core, schematic bias and output |
| INL from the segment currents, VDDA 1.08 V, VDDD 1.32 V | at most 0.8 LSB | no tt run | 0.0933 LSB | ss_cold vddd=1.32 | met | extracted core, schematic bias and output |
| DNL from the segment currents, VDDA 1.08 V, VDDD 1.32 V | at most 0.5 LSB | no tt run | 0.00219 LSB | ss_cold vddd=1.32 | met | extracted core, schematic bias and output |
| wake-up at code 128 after code 255 and 2 us of power-down, until the output stays within 1 LSB of its value 500 ns after the release | at most 300 ns | 202 ns | 248 ns | ss_hot | met | extracted core, schematic bias, output and drivers |
| IREF pin voltage in run mode, fed from a PMOS cascode source on a 1.08 V rail | at most 0.7 V | 0.361 V | 0.426 V | ss_cold | met | extracted core, schematic bias, output and drivers |
| model against a transistor ramp over codes 0 to 19, each level taken from its code 0, worst difference | at most 0.2 LSB | not measured | not measured | not measured | not measured | not run |

<!-- end of generated results -->

The logic, reset and flow rows simulate no corner; signoff files them under tt, and the flow times the routed logic at the kit's slow and fast Liberty corners itself. The stretch rows were missed: segment INL 0.5 LSB (at ss_cold sample 26, 0.525 LSB) and wake-up 150 ns. signoff/ramp_core.toml signed off the drawn core in the same run with SIGNOFF PASS: DRC clean, LVS matched, 45,250 um2 drawn, and its planted layout fault caught by LVS. The three whole-circuit faults were caught: the level-shift bypass left out (stability row), the binary MSB line outside the reset (reset row) and the 1-unit line taken round the register (then the model row, now the model_start row, which caught it at 2.00 LSB in the CI run of 9d48a90).

The active power of 0.879 mW at tt is the sum of the whole-ramp transient on VDDA and VDDD (the latch drivers, the clock tree and the logic's line buffers) and the decoder and register, which draw nothing in the cosimulation and are counted by OpenSTA on the routed netlist with the switching activity of the ramp's own stimulus, without wire parasitics (meas/logic_power.py). The datasheet gives the split.

The segment rows use the nineteen cell currents into the held summing node and the output path's transfer at codes 0, 64, 128, 192 and 255, all from one DC sweep in one mismatch sample. The whole ramp is the complete circuit with its logic running in Icarus through ngspice's d_cosim, 13.5 us at 20 MS/s from 400 ns after power-down is released. At ss_hot and ss_cold its INL (0.305 and 0.414 LSB) is set by the wake-up's tail at the first codes, which the endpoint fit spreads over the ramp (doc/notes.rst, Ramp start at the slow corners).

That run took 2655 s of wall time and 205.9 CPU-minutes of user time on 8 cores (`time .ci/run` with an empty HOME): 1390 s for the spec rows and 1222 s for the faults, where the LSB-line fault reran the model row's three whole ramps. That fault is now aimed at the model_start row, and the faults took 155 and 172 s in the CI runs of 9d48a90 and 668f449. The CI time of the present tree is in signoff/pending (ci_cpu_time).

## Sign-off

The project needs the `signoff` command, installed on the machine and described by `signoff help`. It runs the benches in benches/ at the corners of signoff/felspar_ramp.limits.toml, an exact copy of the locked limits, and holds each figure to its row. signoff/ramp_core.toml signs off the drawn core alone (DRC, LVS, extraction, its input impedance at the four corners and a planted layout fault). Only the last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists every row not yet met with its reason and best figure, and every part of the specification not built yet.

The test command is `make check`: the measurement tests, then `signoff run` whole on each configuration in signoff/. `.ci/run` installs what it needs, runs it, and prints its wall and CPU time.

## Tools

`make test` needs the first three lines of the table below, and `make check` needs all of them, because every bench simulates ramp_core from its extraction and the sign-off of the drawn core runs DRC and LVS. The versions are those of the machine on which the runs quoted here were made, as each tool reports its own.

| tool | version | used for |
|---|---|---|
| GNU Make | 4.4.1 | every target |
| Python | 3.11.7, with numpy 2.4.6, pytest 9.2.0 and matplotlib 3.11.2 | the measurements, their tests and the plots; `make python` installs the three packages where they are missing |
| Icarus Verilog (iverilog, vvp) | 13.0 | the logic for d_cosim, the model benches, the logic's testbenches and the switching activity of the power figure |
| signoff | 1.6c | `signoff run` and `signoff sim` |
| ngspice | 45, built with KLU, OSDI and XSPICE | every bench; d_cosim runs the logic in Icarus through its ivlng library |
| IHP SG13G2 kit | the open PDK in PDK_ROOT (/opt/pdk), which reports no version; the last entry of its changelog is dated 2024-10-14 | device models (PSP 103 through OSDI), standard cells, PCells, DRC deck |
| KLayout and its Python module | 0.30.8, module 0.30.12 in PYTHON_EXE | `make layout` (the module) and DRC of the drawn core |
| Magic | 8.3.629 | extraction of ramp_core, which every bench simulates |
| Netgen | 1.5.321 | LVS of ramp_core |
| Yosys | 0.69 | synthesis in the flow bench and `make reset-gate` |
| OpenROAD | 26Q2 | the flow bench, with OpenROAD Flow Scripts in FLOW_HOME (/opt/orfs/flow) |
| OpenSTA (sta) | 3.1.0 | the power of the decoder and register in the ramp bench |

## Use

    make test       # the measurement tests, installing numpy, pytest and matplotlib where missing
    make ramp       # the whole circuit at tt: a full 20 MS/s ramp, its INL, DNL and power, and build/ramp_tt.png
    make layout     # build/layout/ramp_core.gds; make layout-plot redraws layout/ramp_core.png
    make crossings  # each block's shortest bench at the crossing corners of benches/crossings.toml, once
    make flow       # ramp_logic through the kit's stock OpenROAD flow, with its slacks and violations
    make interface  # the latch drivers' clock load, insertion delay, set-up and hold at five corners
    make model-linearity  # segment INL and DNL through the real-number model, 30 samples at each corner
    make noise      # the output noise estimate from .noise at codes 0, 128 and 255
    make supply-rejection  # the rejection of VDDA and VDDD ripple at OUT from .ac, at the four corners
    make output-stage  # the output stage alone under mismatch, and the headroom of every follower and output-stage device
    make linearity-budget RUN=build/signoff/felspar_ramp  # segment INL split into array, M5 copy and output stage by corner
    make datasheet RUN=build/signoff/felspar_ramp COMMIT=... RUN_COMMAND=...  # the datasheet's tables, model linearity and plots from a run

`make datasheet` rewrites the parts of doc/datasheet.rst that lie between the markers `.. generated NAME` and `.. end of generated NAME`, from the sign-off run folders in RUN and CORE_RUN and from the `make supply-rejection` run in SUPPLY_REJECTION_RUN (build/supply-rejection by default). It writes nothing when any part cannot be made, for example when the run holds no IREF level from the wake_gap bench.

### What make ramp writes

`make ramp` runs the ramp bench at tt with `signoff sim` and writes the following.

| path | contents |
|---|---|
| build/signoff/felspar_ramp.sim.ramp/spec/ramp/tt/ | the run folder: the deck (run.sp), the netlist of the blocks with the extracted core (cells.spice), the ngspice log (run.log), the waveform of OUT and CLK (ramp.txt, wrdata columns t, OUT, t, CLK), the post-processing figures (post.log), and the Icarus run and OpenSTA log of the logic's power (ramp_logic_activity.*, logic_power.log) |
| build/signoff/felspar_ramp.sim.ramp/spec/ | table.md and values.csv, the rows that the run feeds, judged against their limits |
| build/ramp_tt.log | everything that `signoff sim` printed |
| build/ramp_tt.txt | the sampled ramp, a line for each code with its level at OUT in V |
| build/ramp_tt.png | the ramp with its INL and DNL |

It prints these kinds of line, in this order.

| line | meaning |
|---|---|
| `ramp_logic: code 16 taken at 1275 ns` | progress, from the logic in Icarus, each time the four MSBs of the code that the register takes change, so every sixteen codes of the ramp and once more when it returns to code 0; the time is simulated time |
| `ramp tt: analog=..., digital=..., ...` | every figure of the run, as `signoff sim` prints it once ngspice and the post step have ended |
| `analog=` | the average current of the VDDA source from 500 ns to 13.3 us, in A; it is negative because ngspice counts a source's current from its positive terminal through the source |
| `digital=` | the same for the VDDD source, which feeds the latch drivers, the clock tree and the line buffers, and not the decoder and register |
| `power_vdda_mw=`, `power_vddd_mw=`, `power_blocks_mw=` | those two currents times their supply voltages in mW, and their sum |
| `inl_lsb=`, `dnl_lsb=` | the worst INL and DNL of the sampled ramp by the endpoint fit, each code read 1 ns before the falling clock edge that ends it |
| `power_logic_mw=`, `power_mw=` | the decoder and register from OpenSTA with the ramp's switching activity, and the total active power |
| `row power, met ...` | one line for each row that the bench feeds (power, ramp_inl, ramp_dnl), with its limit and where it binds |

| folder | contents |
|---|---|
| spice/ | one block a file: ramp_bias, ramp_core (array, switches and follower), ramp_output, ramp_driver, and the top felspar_ramp, which holds kit devices and an instance of ramp_logic |
| rtl/ | the segment decoder and retiming register, its routed netlist (written by the flow), and the wrapper that ngspice's d_cosim runs in Icarus |
| model/ | the real-number model, its ramp bench, the logic's testbench and reset test, and the model bench that compares it with a transistor ramp |
| flow/ | the ORFS configuration, constraints and script of the logic, and the testbench and OpenSTA script of its power |
| layout/ | the klayout.db script of ramp_core, its plot script and the plot |
| benches/ | one ngspice deck for each figure, the includes they share (the logic's Icarus stand-in among them), the crossing corners, and the output-stage bench |
| meas/ | linearity, ramp sampling, settling, the converged-log check, the logic's power, the linearity budget, the output-stage tables and plots in Python, with their tests in tests/ |
| signoff/ | the two configurations, the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review and design notes |

The Python measurements need numpy; the tests need pytest and the plots matplotlib. The flow needs OpenROAD Flow Scripts in FLOW_HOME.
