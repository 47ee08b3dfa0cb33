Design review
=============

The plan was reviewed before any circuit existed, by hand calculation against the kit's process figures. A second review of the plan added two more cases. Each case that held is listed with its severity, the fix now in the design (or the reason for none) and the bench or run of this project that covers it.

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
     - model bench (not built yet, listed in signoff/pending)
   * - R6
     - ss_cold, 1.08 V: the ON switch needs 0.57 to 0.6 V and the stack 1.09 V.
     - medium
     - Each switch pair sits in its own n-well on its cell node, 4 um per 16 units.
     - segments and buffer benches at ss_cold
   * - R7
     - ss_hot, wake at code 128: a fixed gate-charge pulse lands VBP up to 80 mV off.
     - medium
     - For about 100 ns after power-down is released, helper diodes ten times the replica (VBP) and ten times the unit (VBPF), at their own lengths and current densities, land both lines on the corner's own level. IREF comes from its own supply in every bench.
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
