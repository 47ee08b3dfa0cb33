Design review
=============

The plan was reviewed before any circuit existed, by hand calculation against the kit's process figures. A second review of the plan added two more cases (S1, S2), a review of the first cut, run on its schematic at every corner, added eight (C1 to C8), and a review of the landed design, on scratch decks of its output stage with 30 seeds, added four (T1 to T4). A review of the design after those fixes, on fresh clones and scratch decks, added four more (T5 to T8). Each case that held is listed with its severity, the fix now in the design (or the reason for none) and the bench or run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ff_hot, code 0: a follower M1 without level shift keeps only 0.11 V, and its output conductance lifts Re(Zin) to 25 to 56 Ohm.
     - high
     - Level-shifted follower (rppd with a MIM bypass). Simulation showed that even a level-shifted M1 reaches an intrinsic gain of only 20 to 30 on this kit, so M1 is also cascoded (the plan's fallback), with its cascode gate and the summing node referred to an M3 replica.
     - buffer bench at every corner; loop bench with the level shift inside the loop
   * - R2
     - tt, full ramp: M5 copies M3 at another drain voltage and bows the ramp by 0.7 to 1.1 LSB.
     - high
     - M3 and M5 each have a cascode at VBNC at one current density. Simulation showed that IOUT still moves node_5 through a 0.3 um cascode (0.9 LSB at tt), so M5 has a second cascode on VBNK, a level near the summing node.
     - segments bench (output path taken by code at IOUT and OUT); ramp bench at tt
   * - R3
     - tt, near code 128: I_c and a plain output cascode bend the ramp by about 1 LSB.
     - high
     - I_c under a regulated cascode, and a gain-boosted output cascode.
     - segments bench (output path at codes 0, 64, 128, 192 and 255); ramp bench
   * - R4
     - ss_hot, step 255 to 0: the output mirror at 10 uA is too slow for 40 ns.
     - high
     - Short output devices held in saturation by the boosted cascode, 10 uA kept in the mirror at code 0.
     - step bench at every corner, both directions
   * - R5
     - tt, model row: a model with one output gain cannot follow the bow of the output path.
     - high
     - The model takes the output path's static transfer from the same run as the segment currents.
     - model bench at tt, three mismatch samples, with the static transfer taken at the sixteen thermometer codes and code 255
   * - R6
     - ss_cold, 1.08 V: the ON switch needs 0.57 to 0.6 V and the stack 1.09 V.
     - medium
     - Each switch pair sits in its own n-well on its cell node, 4 um per 16 units.
     - segments and buffer benches at ss_cold
   * - R7
     - ss_hot, wake at code 128: a fixed gate-charge pulse lands VBP up to 80 mV off.
     - medium
     - For about 100 ns after power-down is released, helper diodes ten times the replica (VBP) and ten times the unit (VBPF), at their own lengths and current densities, land both lines on the corner's own level. IREF comes from a PMOS cascode source on a rail of its own in every bench.
     - wake bench at every corner; sleep bench
   * - R8
     - every corner: 13 us does not hold 256 codes after the latency and the wake-up.
     - medium
     - 13.5 us, code 0 lands 400 ns after power-down is released, codes counted from the clock's falling edges.
     - ramp bench; truncated-record tests of meas.waveform and meas.linearity
   * - R9
     - whole-circuit ramps could overrun CI.
     - medium
     - The ramp deck gives the transient a maximum step of 5 ns and saves OUT, CLK and the supply currents only.
     - the wall time of .ci/run, given in README.md
   * - S1
     - every corner with mismatch: a threshold offset in the output mirror bows the ramp by about 0.6 LSB, which the segment currents at IOUT cannot see.
     - high
     - The segments bench also takes the output path's transfer at codes 0, 64, 128, 192 and 255 in every sample, and inl_lsb is computed at OUT through it.
     - segments bench, 30 samples at every corner
   * - S2
     - ff_hot with VDDA at 1.32 V and VDDD at 1.08 V: a PMOS on VDDA whose gate sees PD at VDDD level keeps 0.24 V and leaks about 3 uA.
     - medium
     - PD passes a level shifter into the VDDA domain in ramp_bias, and every power-down switch takes its gate from it.
     - the project's own row sleep_split_supply: the sleep bench at ff_hot with VDDD at 1.08 V
   * - C1
     - ss_cold and ss_hot, segments: 19 of 120 runs took a transient as their operating point, and every sample over 1.1 LSB INL was one of them.
     - high
     - Every node has a DC level in run mode (helper drains, the wake NAND's inner node), each state is reached by one DC sweep from the last, and the segment and loop measurements refuse a log with the fallback.
     - segments, buffer and loop benches at every corner; tests of meas.solution
   * - C2
     - every corner with mismatch: the array alone reaches 0.77 LSB INL and the output path adds a bow of 0.2 to 0.27 LSB sigma.
     - high
     - Units of 2 x 4 um (cell sigma 0.66 to 0.32 %), M3 and M5 doubled and out of triode, output mirror at 0.3 um. The output stage's bow kept the row open until the output stage with a narrow current range (T1 to T3); the CI run of commit 8ae8fba gave 0.623 LSB worst.
     - inl and dnl rows, 30 samples at every corner, on the extracted core
   * - C3
     - tt and ss_cold, rising full-scale step: a one-sided tail near 30 ns, 62 ns to 0.5 LSB at ss_cold.
     - high
     - The dump node held near the summing node, and the output stage on a reference stack of its own, so no step kick reaches the array replica and VBP.
     - settle row at every corner on the extracted core
   * - C4
     - ss_cold, wake: -2.3 LSB at 200 ns, then a 150 ns time constant.
     - medium
     - The helpers' drain switches are wide transmission gates that conduct at ss_cold, and the VBP helper's gate switches are 16 um. The wake deck states that the code is not waiting in the register. On the extracted core the level-shift capacitor's charging tail kept the row open at ss_cold and ff_hot until the level-shift helper sink and the three VBPF reference units (row W1 below); the CI run of commit 8ae8fba gave 180 to 262 ns.
     - wake row at every corner
   * - C5
     - any machine whose kit is elsewhere: decks included the kit by an absolute path.
     - low
     - Decks take the kit from PDK_ROOT, and .ci/run fails at once without it.
     - every CI run
   * - C6
     - CI on two cores: 242 CPU-minutes against a 120-minute limit.
     - high
     - The segments bench costs one cold solve a run, and the whole-circuit decks restore trtol (20 in the ramp, which reads only settled codes). With the extracted core CI took 151.7 CPU-minutes against an aim of 150, and 237.9 in the CI run of commit 8ae8fba, listed in signoff/pending.
     - the CPU time that .ci/run prints, given in README.md
   * - C7
     - a fresh machine: make test and make ramp needed pytest and matplotlib that only CI had installed.
     - low
     - Both targets install the measurements' packages where missing, and make ramp prints the logic's progress.
     - make test and make ramp on a clean clone
   * - C8
     - the product top held the simulator's stand-in for the logic.
     - low
     - felspar_ramp.sp holds kit devices and an instance of ramp_logic, whose Icarus stand-in is benches/ramp_logic_cosim.inc.
     - every whole-circuit bench
   * - M1
     - the model row: segment currents and the output path measured in a separate deck come from another mismatch draw than the transistor ramp they are compared with.
     - high
     - The model bench takes the ramp and static holds of the model's codes (0, 1, 2, 4, 8 and every sixteenth code) from two transients of one netlist, built from spice/felspar_ramp.sp with a 0 V source at IOUT and run side by side, and refuses a pair whose OUT at code 0 differs by more than 1 uV before their stimuli part. The holds step down from code 255, so that none follows a full-scale step.
     - model bench, 3 samples at tt; the fault lsb_line_skips_register
   * - M2
     - the register's outputs reach latch drivers that close on the same rising edge that launches new data, through two clock buffers; the first constraints assumed the latch's hold.
     - medium
     - The drivers' clock load, insertion delay, hold and set-up are measured by benches/interface.sp at five corners, the SDC takes them, and the flow is asked for 0.2 ns of hold slack beyond them.
     - flow bench (hold slack at the fast corner); make interface
   * - W1
     - ss_cold and ff_hot, wake-up: the level-shift bypass capacitor recharges through 37 kOhm after power-down, and VBPF, recovering through a single 10 uA unit, keeps the VBPF helper's landing error for 160 ns.
     - high
     - Three VBPF reference units (20 uA more, 0.884 mW at tt), the VBPF helper at 18 sinks, and a level-shift helper sink during the wake pulse. A lower level-shift resistance was rejected, since it cost step and loop margin.
     - wake bench at every corner; whole-ramp DNL at ss_cold
   * - T1
     - every corner, 30 seeds: the output mirror's input ran from 10 to 60 uA, so a threshold offset between its sides bent the ramp through the change of gm, with a bow sigma near 0.2 LSB at code 128 and a segment INL of 1.1 LSB at ss_cold.
     - high
     - M5 copies a quarter of M3 and the pedestal source is halved, so the mirror runs from about 10 to 35 uA, in 0.5 um fingers at a ratio of 8. A sink of seven VBNO units at the mirror's output drain takes the code-0 current back out ahead of the load, where it has the headroom that OUT lacks at 0.1 V.
     - inl row, 30 samples at every corner; make output-stage; make linearity-budget
   * - T2
     - ss_cold, 30 seeds: the mirror's code-0 current was the residue of M5's copy of the follower bias and a pedestal source of about 95 uA, 8.1 uA mean with a sigma of 3.7 uA, and one seed was worst at every corner.
     - high
     - What is cancelled is halved (T1). The separate floor source was dropped, since its small devices added their own mismatch to the residue, and the pedestal and output sink units are one instance each, as they will be drawn. The residue is about 10 uA, and OUT at code 0 is printed by make linearity-budget for every sample.
     - inl row; make linearity-budget (pedestal mean, sigma and lowest)
   * - T3
     - ff_hot, no mismatch: the summing node at 0.254 V left M3c and M1 in triode, IOUT at 1.03 V left the pedestal cascode in triode at code 0, and the output bowed by 0.22 LSB at code 128.
     - high
     - The M3 replica that sets the summing node is narrower, which raises it by about 60 mV, and M5's second cascode is referred to a resistor, so that IOUT at ss_cold and node_5 at ff_hot both keep it in saturation. The follower's X follows the M3 gate, so M1 and M1c cannot both keep 50 mV at ff_hot while Ib keeps its headroom at ss_cold. A wider level-shift sink that lifted X made the wake-up at ss_cold 530 ns, so it was not taken. The output stage's shift sink keeps its two stacked units, since below IOUT at ss_cold there is no room for a cascode. Devices left under 50 mV are listed in doc/notes.rst with their measured effect.
     - make output-stage (headroom table); inl_split_supply at ff_hot without mismatch; make crossings
   * - T4
     - tt: the power row counted VDDA and VDDD, but the decoder and register run in Icarus and draw nothing there.
     - high
     - The ramp bench adds the logic's power from OpenSTA on the routed netlist, with the switching activity of the ramp's own stimulus from an Icarus run of that netlist (meas.logic_power). The halved M5 branch pays for it.
     - power row (power_mw, with power_vdda_mw, power_vddd_mw and power_logic_mw printed beside it)
   * - T5
     - tt, model row: the model took its segment currents and seventeen path points from static holds of the netlist of the ramp it was compared with, so it equalled that ramp at those codes by construction, and its summing-node impedance was typed in from an old run.
     - medium
     - The model bench runs the segments, buffer and output_path benches of its sample beside the whole ramp and builds the model from them alone, through the function that make model-linearity and the datasheet use. The analog blocks come first in felspar_ramp, so the block decks and the ramp share the seed's mismatch draw, and the bench fails when their code-0 levels differ.
     - model row; model_start row over the first twenty codes and its fault (the 1-unit line taken round the register)
   * - T6
     - power-down at every corner: X, GX, G3, SUM, node_1, node_3 and several stack midpoints were held only by off devices, and the wake row starts from the power-down operating point, as after an infinite sleep.
     - medium
     - Every stack midpoint of ramp_bias and ramp_output has a pull to a rail in power-down. The nodes inside the drawn core have none yet: holds drawn for them made the whole ramps at tt stop on 'timestep too small' at the end of the wake pulse, so they were taken out again (listed in signoff/pending). A wake bench after code 255 and a 2 us gap stands beside the locked wake row.
     - wake_after_gap row at every corner; sleep and wake rows
   * - T7
     - ss_cold: two stacked diodes put IREF at 0.900 V, too high for a cascoded PMOS source on a 1.08 V rail.
     - medium
     - The pin is one diode, and the cascode line of the VBP and VBPF sinks comes from a branch of its own, fed by a PMOS mirror from a sink on the pin. Every bench feeds IREF from a PMOS cascode source on a 1.08 V rail.
     - iref_level row at every corner (at most 0.7 V); every bench through the supplies include
   * - T8
     - a first-order step with tau 5 ns: meas.settling with a short window took its final value from ten samples and printed 19.08 ns against 31.17 ns, and 0 ns with a band wider than the step.
     - low
     - The final value must stay within the band over a span of time, and a band wider than the step or an LSB that is not positive is refused. meas.linearity refuses a file it cannot decode.
     - tests/test_settling.py and tests/test_linearity.py on records whose answer is known
