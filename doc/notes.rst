Design notes
============

Each entry is a failure met while the design was brought up, with its cause and the fix that is now in the netlists. The figures of the first group were read from bring-up runs of the decks in benches/ or of scratch decks, with `signoff sim` or plain ngspice, on the working tree between commits 63dc348 and 8d4e402, at tt unless a corner is named. They were not run again afterwards. The second group, under Corners and the drawn core, was met between commits d1a644e and 445ff66 in the same way, on the schematic unless the extracted core is named.

Follower gain too low
---------------------
A lone M1 at L = 0.5 um gave an input impedance of 30 Ohm at DC and 122 Ohm at 10 MHz (tt, code 0). The intrinsic gain of an sg13_lv NMOS at 150 uA stays between 20 and 30 for L from 0.3 to 2 um, far from the 60 that the plan assumed. M1 is now cascoded (M1c at VBNF), which is the fallback of the plan.

M1 in triode
------------
With the first cascode bias, M1 kept only 80 mV across it and its output conductance undid the cascode. VBNF is now made by an M1c replica stacked 0.14 V above an M3 replica, so M1 keeps its margin at every corner.

Bias lines move with the summing node
-------------------------------------
With ideal bias sources the input impedance was 12 Ohm at 10 MHz, with the real bias block 26 Ohm. X couples into VBPF through the gate-drain capacitance of the 256 um wide Ib device, and the summing node into VBN through the gate-source capacitance of M1. VBNF and VBNC moved with node_1 and node_3. Each of these lines now carries a MOS decoupling capacitor in ramp_bias (about 9 pF on VBPF, 0.7 pF on VBN, 0.7 pF on VBNF and VBNC).

Cascode squeezed at ff_hot
--------------------------
X is the M3 gate plus the level shift, so it follows the NMOS threshold (0.23 V lower at ff_hot than at ss_cold), while node_1 was set by a resistor and stayed put. At ff_hot M1c was left with 70 mV and the input impedance rose to 42 Ohm. The summing node and node_1 are now referred to an M3 replica, so they follow X.

M3 and its cascode at the edge of saturation at ss_hot
------------------------------------------------------
At code 255 M3 carries 265 uA and its Vdsat reached 0.2 V. M3, M3c, M5 and M5c were doubled in width.

Sweeping the code in one DC analysis
------------------------------------
A DC sweep whose steps switch cells failed to converge without gmin stepping at almost every point, which took 90 s a sweep. The segment currents are now taken from separate operating points after `alter`, with `noopiter`, which takes about 17 s a run.

Transient time step
-------------------
A 1 us transient in power-down took 150 s because the time step was limited to 0.1 ns by the print step. The benches now give tmax explicitly.

Bias currents 15 % high
-----------------------
The bias sinks ran at 0.7 V against 0.36 V on the reference diode, so every copy of IREF came out about 15 % high and the full scale reached 0.58 V. The reference is now two diodes in series, and the sinks that set VBP and VBPF carry a cascode on the IREF pin, so their units see the diode's own drain voltage.

Pedestal moved with VBPF
------------------------
A full-scale step left a tail of 0.5 mV that took 150 ns to go. The step of X coupled into VBPF, and Ib (sixteen units, times M) and I_c (seven units) did not cancel. I_c is now 10.75 units against the ten of M times Ib, and the 10 uA left in the mirror at code 0 come from three VBNS units at IOUT.

Wake helpers pulled VBP to VDDA on release
-------------------------------------------
At the end of the wake pulse the helper's gate pull-up was on while its gate switch was still closed, and the helper's drain stayed on VBP. VBP jumped to 1.16 V and the output took 300 ns to come back. The helper's drain now meets VBP only through the wake switch and its gate pull-up is weak.

Reference node rang after wake
------------------------------
With the helper sinks cascoded on the IREF pin, the end of the pulse set IREF and VBNS ringing at about 3 MHz, and wake-up took 475 ns. The helper sinks now have their own gate line, switched from the reference diode, and no cascode. Wake-up at tt then took 203 ns.

Mirror bow from finger length
-----------------------------
With mismatch, the output path added up to 0.7 LSB of bow. The kit draws one length for a device with m, so a 0.2 um mirror with m = 24 moved its whole ratio with a single 2 nm draw. The mirror is now one instance a finger, as it will be drawn.

M5 copy bent with the IOUT voltage
----------------------------------
The ramp at tt showed 0.88 LSB of bow that the segment currents did not, because the IOUT node moves about 0.1 V over the ramp and M5c (L = 0.3 um) passed it to node_5. The segment measurement now takes the output path by code, which shows this. M5 now has a second cascode on VBNK, a level near the summing node, so node_5 and node_3 match. The window for VBNK is narrow at ss_cold and ff_hot, where the summing node, set by an M3 replica, moves the wrong way against Vdsat.

Ramp transient time
-------------------
A 13.5 us ramp with about 750 devices took 14 minutes at reltol 1e-4. At reltol 3e-4 the sampled codes move by less than 2 uV and the run takes about 9 minutes.

Input impedance over 25 Ohm at ss_hot and ff_hot
------------------------------------------------
Once the bias currents came down to their nominal values the input impedance rose to 25.4 Ohm at ss_hot and ff_hot. Ib went from 160 to 200 uA and the VBPF decoupling was doubled, which brought the worst corner to 18 Ohm.

Output leakage in power-down
----------------------------
At ff_hot the output mirror passed its leakage into the load and the sleep current reached 2.64 uA. The output cascode's gate is now pulled to VDDA in power-down (1.32 uA).

Corners and the drawn core
==========================

Operating points from the transient fallback
--------------------------------------------
At ss_cold and ss_hot, 19 of the 120 segment runs found their operating point only through ngspice's transient fallback. That run ends with the IREF node still charging through its 10 us source, and the segment currents were off by up to 0.5 uA. The drains of the wake helpers (help_pd, help_fd) were held only by off devices in run mode, and `noopiter` sent every solve straight into gmin stepping. Each helper drain now has a weak keeper in run mode, the wake NAND has its PDB_A device at the bottom of the stack so that the inner node is held low, and the segments bench reaches every state by one DC sweep from the state before, with twenty steps between states and `itl2` at 200. At a quarter step one ss_cold sample still fell back to a transient, and at a tenth the ff_hot runs fell back to gmin stepping at a dozen points each, which took them to two minutes. The segment and loop measurements refuse a log that shows the fallback.

Segment runs too slow for the extracted core
--------------------------------------------
Each segment run solved 25 operating points from scratch, each through about 900 iterations of gmin stepping, 19 s a run on the schematic. The extracted core has 743 devices where the schematic had 60, which made every solve about four times slower. One DC sweep costs a single cold solve and a few Newton iterations a step. Its segment currents agree with the separate solves within 0.03 nA.

Wake-up tail at ss_cold
-----------------------
The wake helpers passed their current to VBP and VBPF through a 4 um NMOS switch. At ss_cold its gate at 1.08 V stood barely a threshold above lines near 0.55 V, so the VBPF helper could not hold its line. VBPF ended the pulse 54 mV low, and the NMOS bias lines fed from it settled with a time constant near 100 ns, for a wake-up of 359 ns. Each drain switch is now a transmission gate of two 20 um devices, and wake-up at ss_cold fell to 240 ns.

Wake-up after the array resize
------------------------------
With the 2 x 4 um unit the VBP helper's gate carries about 29 pF. Its 2 um gate switches let it lag behind VBP, so the helper sinks dragged VBP 137 mV low and the output overshot by 248 LSB (496 ns at tt). The gate switches are now 16 um wide, and the cascode stayed 0.8 um wide, since a 2 um cascode slowed VBPC.

Sleep current from the helper keepers
-------------------------------------
The keepers held the helper drains at VDDA in power-down too, so the leakage of the helper sinks flowed at the full supply, 2.47 uA at ff_hot. Opening the keepers in power-down brought it to 1.44 uA, but left the helper drains held by leakage alone, and from that state the sleep and wake transients at tt and ss_cold crawled (over 4 minutes for 300 ns of sleep, against 58 s). The drains are now pulled to VSS in power-down, where the sinks see no voltage and the long helpers leak about 80 nA at ff_hot, and the two decks that start from power-down give every node 1e12 Ohm to ground (88 s for the same 300 ns). The sleep current at ff_hot is 1.75 uA on the extracted core.

Rising step tail
----------------
A full-scale rising step left a one-sided tail with a time constant near 30 ns at tt, while the falling step settled in 20 ns. Two kicks reached VBP, whose replica diode recovers slowly, and the array current carries a VBP error to the output only at code 255. With the dump at VSS, a cell's node_c sat 20 mV higher when steered than when dumped, so a full-scale step moved all 255 cascode drains at once and kicked VBPC and VBP. The dump node is now held near the summing-node level by a diode-connected NMOS (44.6 to 35.6 ns at tt). The output stage's drains also swing at every step, and through its sinks and floor cascode they kicked VBNS and IREF, which bias the array replica sink. The output stage now has a reference stack of its own (VBNO, VBNOC) fed from a VBPF unit, and the step settled in 29.7 ns at tt, 34.9 ns at ss_cold and 38.9 ns at ss_hot. The follower's level shift was not the cause: an ideal source in its place left the tail unchanged.

Array mismatch
--------------
The kit draws one width (4 nm) and one length (2 nm) for each instance whatever its m, so a cell drawn as one device with m carries an error of 4 nm / W that does not average. The 0.8 x 2.5 um unit gave a 16-unit cell a sigma of 0.66 %. The 2 x 4 um unit gives 0.32 %, and the array alone reaches an INL of 0.27 LSB worst of 30 at tt and 0.29 at ss_cold.

Output path bow
---------------
Once the array was halved, the output path decided the segment INL. Its bow at code 128 had a sigma of 0.33 LSB at tt, 0.21 from the M5 copy and 0.23 from the output mirror. At 80 um, M3 and M5 sat 20 to 60 mV inside triode at full scale at tt, ss_hot and ff_hot, and their mismatch bent the copy. Doubling both brought the copy's part to 0.07 LSB at tt and ss_hot and 0.08 at ss_cold, at a cost of 3 deg of follower margin. In the output mirror a threshold offset bends the ramp through the change of gm over its 6.5 to 1 current range. The bow falls as the length grows, while the pole at code 0 grows as its square, and at 1 um the IOUT node drops 60 mV and puts the M5 cascode in triode at ss_cold. The mirror is now 0.3 um long (0.25 to 0.20 LSB sigma), with its pole at 4.3 ns at ss_hot and code 0. A self-cascoded level-shift sink halved the systematic bow but coupled the step into VBNS, and was taken out.

Ramp transient time
-------------------
ngspice cuts trtol to 1 whenever XSPICE devices are present, here the logic's bridges. With the default of 7 restored the schematic ramp at tt took 427 s instead of 655 s, and at 20 it took 301 s with every sampled code within 0.2 uV. The ramp deck uses 20, since it reads only settled codes, and the step, wake and sleep decks use 7.

Layout
------
The rule deck grows a buried n-layer from any well wider than 3 um, whose edge clipped the switch wells' own ties (NBL.a), so each switch well reaches 1.3 um beyond its tie. Array rows about 84 um long were tied to VDDA only at their ends, beyond the 20 um latch-up distance (LU.a), so every unit has a well tie over its source. LVS first found 549 PMOS against 77, because each drawn unit had a node_s of its own, while a cell drawn as one device with m has one. Each cell's node_s is now joined in the layout, which puts up to 334 fF on it.

Wake-up tail from the level shift
---------------------------------
The larger level-shift bypass (45 x 45 um) brought the extracted step within 40 ns but lengthened wake-up. A wake run at ss_cold with the nodes saved showed X still 122 mV low at 400 ns and recovering with a 140 ns time constant. The bypass capacitor charges through the 37 kOhm level-shift resistor after power-down, and its charging current is taken from M1's share at X, so M3 and with it M5 carry it to the output (17 mV at 400 ns). A third of the resistance at three times the current brought ss_cold to 248 ns on the schematic, but ff_hot stayed at 374 ns, the step at ss_cold grew to 44 ns and the loop bench found no crossover at code 255, so that change was not taken. The wake-up row stays open.

Crossing runs
-------------
`make crossings` ran the segments (without mismatch), buffer, loop, sleep and step benches once on the extracted core at four crossing corners: ff, 1.08 V, 85 C (ff_low_hot); ss, 1.32 V, -20 C (ss_high_cold); ss with bcs passives at 1.08 V and 85 C (ss_bcs_hot); ff with wcs passives at 1.32 V and -20 C (ff_wcs_cold). The segment rows ran with VDDD at 1.08 V and at 1.32 V at each corner.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_low_hot
     - ss_high_cold
     - ss_bcs_hot
     - ff_wcs_cold
   * - segment INL without mismatch (LSB)
     - 0.359
     - 0.076
     - 0.177
     - 0.070
   * - segment DNL without mismatch (LSB)
     - 0.010
     - 0.002
     - 0.005
     - 0.002
   * - input impedance (Ohm)
     - 15.0
     - 7.9
     - 15.3
     - 7.6
   * - phase margin (deg)
     - 59.2
     - 55.8
     - 58.2
     - 56.1
   * - full-scale step (ns)
     - 30.4
     - 30.1
     - 35.2
     - 25.8
   * - sleep current (uA)
     - 1.38
     - no figure
     - 0.090
     - 0.191

Every block kept working and met its rows where a figure came out. The sleep bench at ss_high_cold stopped with 'timestep too small' 18 ps into its transient, for both VDDD levels. After the wake-up change of commit e70f77d the same bench at ss_high_cold gave 0.015 uA with VDDD at 1.32 V (`signoff sim benches/crossings.toml sleep --corner ss_high_cold --samples 0`), and with VDDD at 1.08 V it had not finished when signoff's 30-minute limit ended it. That case was then run without a limit: the sleep deck that the CI run of commit ff04d69 wrote for ss_cold (ss, wcs passives, -20 C), with VDDA set to 1.32 V and VDDD left at 1.08 V, by plain ngspice with signoff's spiceinit of that run. It ended normally after 2380 s, with 9001 time points, 2227 of them rejected, and 25 Newton iterations a point, and gave 0.0155 uA on VDDA and OUT at 0.1 uV. The sleep bench now has a 60-minute limit, so that `make crossings` can finish it. The segment INL without mismatch at ff_low_hot is five times that of the other crossings, a systematic bow that leaves 0.44 LSB for mismatch there. It was not traced further.

Linearity budget
----------------
The table splits the segment INL of the CI run of commit 445ff66 (`.ci/run`, extracted core, 30 samples a corner) into the array alone, read from each sample's segment currents without the output path (`python3 -m meas.linearity segments RUN/segments.txt`), and the output path's bow at code 128. The path's bow is split by the IOUT column of each sample's path file into the M5 copy (IOUT against the summed segment currents) and the output stage (OUT against IOUT).

.. list-table::
   :header-rows: 1

   * - corner
     - INL through the path, worst (LSB)
     - array alone, worst / median (LSB)
     - path bow at code 128, sigma / mean (LSB)
     - M5 copy, sigma (LSB)
     - output stage, sigma (LSB)
   * - tt
     - 0.93
     - 0.28 / 0.15
     - 0.21 / -0.11
     - 0.08
     - 0.21
   * - ss_hot
     - 0.96
     - 0.25 / 0.13
     - 0.22 / -0.16
     - 0.08
     - 0.21
   * - ss_cold
     - 1.08
     - 0.31 / 0.16
     - 0.25 / -0.12
     - 0.09
     - 0.25
   * - ff_hot
     - 1.01
     - 0.25 / 0.13
     - 0.20 / -0.33
     - 0.09
     - 0.18

The plan's budget was 0.4 LSB worst for the random part and 0.15 LSB for the systematic output path. The array now meets its share, and the output stage's mismatch bow (about 0.2 LSB sigma, so near 0.5 LSB in the worst of 30) and its systematic bow at ff_hot (-0.33 LSB mean) do not.

Rows still open
---------------
The segment INL row was attacked three times. Units of 2 x 4 um halved the cell sigma (array alone 0.77 to 0.27 LSB worst at tt on the schematic). The output mirror went to 0.3 um and the floor cascode to one unit (mirror part of the bow 0.25 to 0.20 LSB sigma). M3 and M5 were doubled (copy part 0.21 to 0.07 LSB sigma). On the extracted core the row still misses at every corner, and one sample (18) is worst at all four, which points at the output mirror's part of the bow. Its cure (a longer mirror with the IOUT headroom to carry it, or a mirror nearer weak inversion) costs the speed at code 0 and the M5 cascode's headroom at ss_cold.

The segment INL row was met by the output-stage change described under Output stage with a narrow current range.

The wake-up row was attacked three times. Wide transmission gates for the helper drains brought ss_cold from 359 to 240 ns on the schematic. After the array resize, 16 um helper gate switches brought tt back from 496 to 212 ns. A lower-resistance level shift (above) mended ss_cold but not ff_hot, and was not taken. The fourth pass, under Wake-up on the extracted core, met the row.

Logic through the stock flow
============================

ramp_logic goes through the kit's stock OpenROAD flow by `make flow`, which runs flow/run.sh on flow/config.mk and flow/ramp_logic.sdc in build/flow/orfs. The flow repairs at the slow and fast Liberty corners together (sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C) with a hold margin of 0.2 ns on two threads. The script then times 6_final.odb with the flow's extracted SPEF in one openroad session for each corner, and reads the router's violations from its log and the antenna check from a fresh check_antennas. The 5 % derate, early and late on cells and nets, is set in the SDC, so the flow's repairs see it too. The block is 103 um square with 1404 um2 of cells: the 19 registers, a decoder of 20 gates, a clock tree of one root and four leaf sg13g2_buf_2 with one dummy load, the 28 port buffers and three fanout buffers from placement. A run takes about a minute.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - value
   * - worst setup slack (ns)
     - slow
     - 24.108
   * - worst hold slack (ns)
     - fast
     - 0.272
   * - router and antenna violations
     -
     - 0

The figures are from `signoff sim signoff/felspar_ramp.toml flow --out build/flow/sim -j 2` at commit 3bd5bdf (63 s of wall time), and `make flow` prints the same. The worst setup path ends at a seg output against the falling edge, and the worst hold path at a seg output against the rising edge.

Timing at the latch drivers
---------------------------
The drivers close on the rising edge once their clock has passed xclock_root and xclock_a or xclock_b, and the same edge launches new data from the register, so the data must not reach them before that. The output delays of the SDC come from benches/interface.sp, which drives one ramp_driver through the logic's sg13g2_buf_1 port buffer and an sg13g2_buf_2 line buffer, with the clock tree of felspar_ramp and all nineteen drivers on it and a unary cell's switch pair on the outputs. The hold is the earliest data edge after the driver's own CLK rises that moves neither output by a tenth of VDDD, and the setup is the latest data edge before CLK falls that delays the outputs by no more than a tenth of their delay from that edge. Both are bisected to 5 ps for each data direction, and the worse direction is given. The schematic has no wire load on the clock and line nets.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_hot
     - ff_cold
     - ss_cold
     - ss_hot
     - tt
   * - driver CLK pin (fF)
     - 2.3
     - 2.3
     - 2.1
     - 2.1
     - 2.2
   * - clock insertion, ten drivers (ps)
     - 103.6
     - 96.7
     - 221.2
     - 221.9
     - 141.4
   * - latch hold (ps)
     - -46.8
     - -46.0
     - -116.6
     - -114.4
     - -73.8
   * - latch setup (ps)
     - 10.3
     - 4.5
     - 8.3
     - 12.9
     - 8.2
   * - line buffer, faster and slower edge (ps)
     - 40.3 / 40.6
     - 37.9 / 38.7
     - 90.9 / 93.4
     - 90.0 / 91.8
     - 56.3 / 58.1
   * - earliest seg change after CLK rises (ps)
     - 16.0
     - 11.7
     - 10.7
     - 15.2
     - 9.3

The figures are from `make interface` at commit e2d8aec (6 minutes of wall time on two threads, 10.4 CPU-minutes), which runs `signoff sim benches/interface.toml interface` at each corner on its own. ff_cold is ff at 1.32 V and -20 C with bcs passives. The latch's hold is negative because D reaches the set and reset gates through the data inverter after CLK has started to pull them down. At ff_hot a seg output may therefore change 16 ps after CLK rises at the port, which the SDC sets as the outputs' hold delay, and the flow is asked for 0.2 ns of hold slack beyond it. The routed logic keeps 0.272 ns without a hold buffer (earliest output at 0.288 ns). The setup delay is the latch's setup and the slower line buffer edge at ss, 0.11 ns, with the clock insertion not credited. The bench takes 10 CPU-minutes, so it is kept out of CI.

Output delays replaced each other
---------------------------------
The first SDC set the outputs' setup delay (against the falling edge) and their hold delay (against the rising edge) in two set_output_delay commands, and OpenSTA kept only the second, so the outputs had no setup check at all. The hold delay now carries -add_delay.

Routed netlist
--------------
The flow's final netlist is committed as rtl/ramp_logic_routed.v. `make routed` runs the flow again, rewrites the file and then runs `make routed-sim`, in which flow/ramp_logic_routed_tb.sv drives eight codes and an asynchronous reset through the netlist and the kit's cell models in Icarus and compares every seg line with the decoder's. The netlist passes all ten checks, as does rtl/ramp_logic.sv. Icarus skips the specify blocks of the cell models with a warning, so this simulation has no delays.

The benches cosimulate build/rtl/ramp_logic.vvp, which `make rtl` builds from rtl/ramp_logic.sv and the ramp_logic_cosim wrapper. `make rtl LOGIC=routed` builds it from rtl/ramp_logic_routed.v and the kit's cell models under the same wrapper, and `make rtl` alone goes back to the RTL. The routed logic runs in ngspice's d_cosim without delays, as above. The wake bench at tt on the schematic (`signoff sim signoff/felspar_ramp.toml wake --corner tt --schematic`, commit 3bd5bdf) gives a wake_ns of 215.69 with either build, in 130 s with the routed logic and 137 s with the RTL. CI keeps the RTL build. The routed one runs without delays, so it shows nothing in these benches that the RTL does not.

Model bench
===========

The entries below were met while the model bench was brought up on the extracted core at tt, between commits 0c9b123 and 4ab62ec, with the first cut of the real-number model.

Slow tail after a full-scale step
---------------------------------
The model bench first held its codes in rising order from code 0, straight after the ramp's code 255. A scratch copy of its deck with eight ramp codes and 1 us holds (mismatch sample 1) showed IOUT still 213 nA (1.2 LSB) from its final value one period after the full-scale fall, shrinking by a third each period (a time constant near 125 ns), while OUT was 0.39 mV (0.2 LSB) off. After a 16-unit step IOUT was 13 nA off after one period and 0.8 nA (0.004 LSB) after 400 ns. The holds now step down from the ramp's last code and last 400 ns each, so no hold follows a full-scale step.

Wake-up overshoot at the first code
-----------------------------------
In the same runs OUT stays at its power-down level for about 75 ns after PD is released, overshoots the code-0 level by 14 LSB and then settles with a time constant near 75 ns. The ramp's code 0, read 449 ns after the release, is still 0.07 to 0.1 LSB high, and the endpoint fit carries that offset into every code. The model's wake-up is first order and cannot follow a dead time or an overshoot, so its time constant is taken from the 10 to 90 % rise alone (1.9 ns) and its code 0 has settled. This offset is the worst difference of the model row, as `signoff sim signoff/felspar_ramp.toml model --corner tt --samples 3 -j 2` on commit 4493c1c gave it:

.. list-table::
   :header-rows: 1

   * - sample
     - worst difference (LSB)
     - at code
     - ramp INL (LSB)
     - model INL (LSB)
   * - 1
     - 0.105
     - 5
     - 0.319
     - 0.288
   * - 2
     - 0.101
     - 5
     - 0.135
     - 0.152
   * - 3
     - 0.086
     - 4
     - 0.179
     - 0.137

From code 3 on, the two ramps differ by at most 0.066 LSB before the fit. The largest of those differences sit just below a thermometer step near the top of the ramp (codes 191 to 239 in sample 1) and at code 255 (samples 2 and 3). They were not traced further.

The planted fault lsb_line_skips_register, which feeds the 1-unit line from the CODE0 pin so that its switch moves with the following code, raised the worst difference to 2.09 and 2.08 LSB in samples 1 and 2 of the same command with `--samples 2` on a copy of the tree with the patch applied.

Wake-up on the extracted core
=============================

The runs below were made at commit 031be45 with the change of e70f77d applied, on the schematic where it says so and otherwise on the extracted core, with the wake deck's nodes saved in a copy of its run folder.

Two tails after the wake pulse
------------------------------

With the nodes saved, the wake-up on the schematic (216 ns at tt, 501 ns at ss_cold, 389 ns at ff_hot) showed two slow lines after the pulse. X was 40 to 60 mV low at 500 ns and recovered with a time constant of 100 to 140 ns, because the level-shift bypass capacitor, empty after power-down, charges through the 37 kOhm of the shift, and X moves the follower current through the output conductance of Ib. VBPF ended the pulse 1 to 4 mV off its final level (high at ff_hot, low at ss_cold), since the uncascoded helper sinks sit at the VBPF level and their current follows it, and the single 10 uA reference unit, with about 16 pF on the line, recovered with a time constant near 160 ns at ff_hot. One millivolt on VBPF is about half an LSB at the output, through Ib, I_c and the bias lines that VBPF feeds.

The VBPF reference now has three units (30 uA), so that the line recovers in about 50 ns, and the VBPF helper has 18 sinks in place of 17, which centres its landing error between ss_cold and ff_hot. A helper sink on the level shift (2 um, half as much again as the shift's own sink) charges the bypass capacitor during the pulse. Cascoding the helper sinks on the IREF pin made things worse (421 ns at tt on the schematic), since the end of the pulse kicked VBNS through IREF again.

On the schematic the three VBPF units alone took ff_hot from 389 to 297 ns. With a 1.6 um level-shift helper the extracted core gave 184 ns at ss_hot, 378 ns at ss_cold and 246 ns at ff_hot (`signoff sim signoff/felspar_ramp.toml wake --corner tt,ss_hot,ss_cold,ff_hot`), because X was still 28 mV low at 500 ns at ss_cold. At 2 um the extracted core gave 201 ns at tt, 197 ns at ss_hot, 168 ns at ss_cold and 253 ns at ff_hot, and at 2.4 um 179, 190 and 254 ns at tt, ss_cold and ff_hot. The 2 um helper was taken. The step (37.4 ns worst, at ss_hot), the input impedance (14.4 Ohm worst) and the phase margin (56.1 degrees worst) were unchanged, the sleep current at ff_hot rose from 1.75 to 1.81 uA, and the power at tt rose from 0.859 to 0.884 mW. The whole-ramp DNL at ss_cold, whose first codes carried the wake-up tail, fell from 0.514 to 0.137 LSB (`signoff sim signoff/felspar_ramp.toml ramp --corner tt,ss_cold,ff_hot`).

KLU in the whole-circuit decks
------------------------------

KLU took 12 % less time than the default solver over the first 2 us of the extracted ramp at tt, with OUT within 0.01 uV. In the CI run of commit 21b08fd (.ci/run on a clean clone, 3307 s of wall time, 220 CPU-minutes) the ramp at ss_cold then failed its operating point ('Transient op failed, timestep too small'), where the same deck without KLU had run at e70f77d (whole-ramp DNL 0.137 LSB). The decks are back on the default solver. That CI run ended SIGNOFF FAIL for felspar_ramp on this run alone; ramp_core passed.

CI time and the fault builds
============================

The runs below were made on a clean clone of commit ff04d69 (`.ci/run`, 8 cores, empty HOME) and on the working tree after it.

Two fault builds in the kit's temporary folder
----------------------------------------------

signoff plants the faults in copies of the project side by side. In that CI run the builds of bypass_left_out (`make layout`) and lsb_line_skips_register (`make rtl layout`) started within a second of each other, and the first stopped in the kit's PCell library with 'No such file or directory: /tmp/via_stack_code_pre.py': the library writes each preprocessed module under a fixed name in the temporary folder and deletes it after loading, so one build deleted the other's file. The fault then had no run. Earlier CI runs caught this fault, so there the two builds had not collided. `make layout` now gives the script a temporary folder in its own build folder (TMPDIR).

Where the CI time goes
----------------------

Run times read from each run folder of that CI run (deck written to log closed), in seconds, on 8 busy cores: segments 122 runs of 10 to 30 s (2248 s in all), buffer 18 to 23, loop 70 to 114, step 189 to 204, wake 265 to 396, sleep 41 to 93 and 660 at ss_cold, ramp 821 to 895 and 1243 at ss_cold. The model bench took about 21 minutes a sample (a 21.9 us transient: the ramp, then 21 holds of 400 ns). signoff ran the spec rows in 1974 s, the model's three samples ending last, and then the faults, where the model row of lsb_line_skips_register runs its three samples two at a time (signoff passes -j 2 to a fault's run), so about 40 minutes of the wall time were the model bench.

Over 2 us of the extracted ramp at tt, ngspice reported 2808 time points (70 per clock period), 4.3 Newton iterations a point and 131 of its 170 s in device evaluation; dropping the 5 ns step limit gave 4223 points and 206 s.

The model bench now runs the ramp and the holds as two ngspice processes from one netlist at once. The holds run walks a staircase of 16-unit steps to code 255, holds it once unread, then holds the same codes as before. Its OUT at code 0, 1 ns before the first code edge, equals the ramp run's to the last printed digit in both samples of `signoff sim signoff/felspar_ramp.toml model --corner tt --samples 2 -j 2`, which shows one mismatch sample in both (0.082378778 and 0.067345812 V; the two samples differ), and the bench refuses a pair that differs by more than 1 uV. That run gave 0.067 and 0.054 LSB for the model row, with the ramp run taking 12.6 minutes and the holds run 7.5 to 8 minutes with four other ngspice runs on the machine.

In the CI run of commit a4f7b90 (`.ci/run` on a clean clone, empty HOME, 8 cores, with the crossing sleep deck of Crossing runs running on one thread beside it for 40 minutes) the spec rows took 2251 s, since the model bench's six processes now overlap the four ramps, and the faults 1449 s, where the run of ff04d69 had spent 17 minutes on the fault's first two model samples and was still on the third 18 minutes later when it was stopped, after it had shown the build race above. The whole run took 3745 s and 278 CPU-minutes; ramp_core's own sign-off took about a minute of it. CI stays above its aims of 30 minutes and 150 CPU-minutes, and the row stands in signoff/pending.

The CI run of commit 763fb64, with nothing else on the machine, took 3024 s and 264 CPU-minutes: 1998 s for the spec rows, ending with the ramp at ss_cold (1395 s), and 997 s for the faults. Every figure equalled that of the run of a4f7b90. The power-down run at ss_cold took 840 s for its 400 ns; a rerun of the same deck from the CI run of ff04d69, with ngspice's statistics, showed 3145 time points, 744 of them rejected, and 22 Newton iterations a point, against 4.3 in the ramp. Its cause was not traced.

In the CI run of commit 8ae8fba (2719 s, 237.9 CPU-minutes), the first with the power-down decks on abstol=1e-10, the run folders gave: the ramp 811 to 896 s at every corner (ss_cold 811 s, where the run of commit 65ffc39 was ended at its 30-minute limit), wake 246 to 266 s, sleep 32 to 55 s (660 s at ss_cold in the run above), step 155 to 171 s, and the model bench's three ramps 791 to 834 s. The spec rows took 1460 s and the faults 1213 s, so the longest single runs are now the four ramps and the model bench's ramps, each near 14 minutes of one thread. The CI run of commit 45a27a6, with nothing else on the machine, gave the same figures in 2904 s and 253.1 CPU-minutes (spec rows 1525 s, faults 1338 s, the ramps 896 to 965 s). The CI run of commit d728e16 (a test file's spacing changed) gave them again in 3026 s and 260.4 CPU-minutes (spec rows 1556 s, faults 1423 s), with nothing else on the machine.

Output stage with a narrow current range
========================================

The entries below were met between commits 452fcde and 17b0529, with `signoff sim` on the extracted core unless the schematic is named, and with scratch copies of the tree in which one netlist line was changed.

Output mirror over a 6 to 1 range
---------------------------------
The output mirror's input ran from about 10 uA at code 0 to 60 uA at code 255, so a threshold offset between its sides bent the ramp through the change of gm, and its code-0 current was the residue of M5's copy of the follower bias and a pedestal of about 95 uA. M5 now copies a quarter of M3 and the pedestal is halved, so the mirror runs from about 10 to 35 uA, in 0.5 um fingers at a ratio of 8, and a sink of VBNO units at the mirror's output drain takes the code-0 current back out ahead of the load. At commit 8490488, with the rest of the design as before, the segment INL fell from 1.105 to 0.671 LSB worst of 120 samples (ff_hot sample 28, `signoff sim signoff/felspar_ramp.toml segments --corner tt,ss_hot,ss_cold,ff_hot -j 5`).

Output stage clipped under mismatch
-----------------------------------
At commit 8490488 the output stage alone (make output-stage, an ideal sink in place of the M5 copy) had a code-0 mirror current as low as 4.1 uA, and eight times that was below the 40 uA output sink, so OUT sat at 0 V over the first codes in 2 seeds at ss_hot and 4 at ss_cold, with INL up to 10.4 LSB. The pedestal was trimmed so that the mirror keeps about 10 uA at code 0. The separate 10 uA floor source was dropped, since its small devices added their own mismatch to the residue, the pedestal and sink units became one instance each, as they will be drawn, and the sink went from eight units to seven. The pedestal (OUT at code 0) is printed for every sample by make linearity-budget.

Summing node against the follower's X
-------------------------------------
At ff_hot the summing node sat at 0.254 V and left M3c 64 mV inside triode, and the segment INL without mismatch was 0.18 LSB (schematic). A narrower M3 replica under VBN and VBNF (3 um for 10 um) lifted the summing node by about 0.11 V and brought that INL to 0.056 LSB, but X follows the M3 gate through the level shift, so M1 and M1c lost what M3c gained, and the input impedance at ff_hot rose to 24.7 Ohm. A level-shift sink of 2.5 um for 2 um lifted X and brought the input impedance back to 13.9 Ohm, but Ib then kept only 59 to 85 mV above its saturation voltage at ss_cold, and the wake-up at ss_cold took 530 ns. A wake run with its nodes saved showed X still 75 mV low at 400 ns, recovering with a time constant near 140 ns, while G3 had settled. A 2.5 um level-shift helper gave 461 ns (schematic), a 4 um one 457 ns, and a 2.25 um sink 390 ns with 24.1 Ohm at ff_hot (schematic). The design keeps the 2 um sink and a 5 um replica, which raises the summing node by about 60 mV.

Shift sink without a cascode
----------------------------
The sink under the output mirror's input-cascode shift was given a cascode on VBNOC. At ss_cold its drain, a shift below IOUT, sat at 0.18 to 0.24 V, under the source of that cascode near 0.34 V, so the cascode kept only 11 to 15 mV across it. The sink keeps its two stacked units.

M5's second cascode at the crossings
------------------------------------
M5's second cascode took its gate from a resistor (its source near 0.34 V), since a gate that follows the NMOS threshold left it in triode at ss_cold full scale, where IOUT is lowest. With ss transistors, bcs passives and 85 C (the crossing ss_bcs_hot) the segment INL without mismatch was 0.33 LSB in the crossing runs of commit 855ecd7, and an operating point there showed M5c 7 to 16 mV inside triode, since that resistor puts node_5c lowest with bcs passives. The resistor went from 107 to 115 um. Output mirror fingers of 7 um, tried to give IOUT more room at ss_cold, made the full-scale step at ss_hot overshoot by 2.1 LSB and settle in 41.6 ns, and the power-down run at ss_cold stopped with 'timestep too small' at 1.09 ns. At 5 um the step took 38.3 ns and the same power-down deck ran to its end (0.0053 uA).

Dump node after the summing node moved
--------------------------------------
With the summing node raised, a cell's cascode drain sat 13 mV higher when steered into the summing node than when dumped, at ss_cold. The dump diode went from 40 to 16 um, and the two levels now differ by 1 mV.

Power-down start at ss_cold
---------------------------
In the CI run of commit 65ffc39 the wake deck at ss_cold stopped with 'timestep too small' 18 fs into its transient, which starts from the power-down operating point, and the whole ramp at ss_cold, which also starts in power-down, had reached only code 64 (3.7 us of 13.5 us) when signoff's 30-minute limit ended it, while the ramps at the other corners took 829 to 878 s. Scratch copies of that tree with one change each, run with `signoff sim signoff/felspar_ramp.toml wake --corner ss_cold`, repeated the stop with the commit as it is and with the output stage and M5 of commit 452fcde, and ran to their end in about 380 s with a wake-up of 215 ns with the dump diode at 40 um, or with IOUT pulled to VDDA in power-down. With that pull-up the sleep deck at ss_cold then stopped 12 ps into its own transient instead. In the initial solution at ss_cold, IOUT and most nodes of the output stage and the follower are held only by off devices, IOUT at 0.92 V. Looser abstol and vntol let the same sleep deck run to its end with 0.0055 uA, but were not tried on the other decks. The wake and whole-ramp DNL rows stand in signoff/pending for ss_cold.

Scratch runs on the tree that became commit db636a3, with the extracted core, found the cause. A 40 ns power-down deck that saved every node showed the solution moving by up to 2 nV from one time point to the next, alternating in sign, on VBP, the array's source nodes and the other lines near VDDA, and the VDDA branch current moving by up to 50 pA with it, through the decoupling at VDDA. In power-down that branch carries nanoamperes (67 nA at tt), so its tolerance is about 1 pA (abstol) plus 1e-4 of the current, and the noise alone failed it: the step shrank until it stopped or crawled, and which deck and corner did so changed with unrelated edits. Without rshunt the same 40 ns ran for over 10 minutes at tt without finishing; with abstol at 0.1 nA it finished in seconds at tt and ss_cold (76 time points), and at 10 pA the run at tt had not finished after about 5 minutes, when it was ended. rshunt had only moved which cases crawled, and it set the levels of the nodes held by leakage (the wake-up at ss_cold was 216 ns with it and 181 ns without, on a scratch tree). The wake, sleep and ramp decks now take abstol=1e-10 and no rshunt.

In the same change every line of the output stage that power-down left between off devices got a driver: IOUT, drain_in, the pedestal units' drain, the pedestal amplifier, bias_p, bias_pc and bias_pc_top go to VDDA, and drain_out, sense, tail, load_in, fold_out and load_out_low to VSS; in ramp_bias M3's gate GX goes to VSS, and X follows it through the shift. With drain_out and load_in at VDDA the sleep current at ff_hot was 1.94 uA (an operating point in power-down put 0.33 uA on load_in and 0.30 uA on drain_out, through the output cascode into OUT); with them low it was 1.35 uA, but fold_out and load_out_low were then left between off devices and the wake deck crawled again; with those two low as well it is 1.48 uA. The array's source and cascode nodes, the replica's source in ramp_bias and the midpoints of stacks of two off NMOS are still held by leakage alone.

On that tree `signoff sim signoff/felspar_ramp.toml BENCH --corner C` gave a wake-up of 206.5, 180.2, 209.0 and 261.9 ns at tt, ss_cold, ss_hot and ff_hot (283 to 310 s a run), a sleep current of 0.067, 0.0047, 0.090 and 1.480 uA (46 to 49 s a run, against 2.5 to 4 minutes before), and the whole ramp at ss_cold in 788 s with an INL of 0.432 LSB and a DNL of 0.133 LSB. The sleep crossing at ss_high_cold (`signoff sim benches/crossings.toml sleep --corner ss_high_cold --samples 0`) gave 0.0152 uA with VDDD at 1.32 V and 0.0147 uA with VDDD at 1.08 V, in 46 s.

Model bench options apart from the ramp bench's
-----------------------------------------------
model/bench.py wrote its ramp and holds decks with its own copy of the ramp bench's option line, so abstol=1e-10 did not reach them. In the CI run of commit fc185b1 (.ci/run on a clean clone, 44.8 minutes, 233 CPU-minutes) both decks of the model row's tt sample 2 stopped with 'timestep too small' 241 ns into their transient, 141 ns after power-down is released, while samples 1 and 3 gave 0.113 and 0.119 LSB; every other row was met, and the model fault could then catch nothing. The ramp deck of that sample, rerun by hand from its run folder, stopped at the same time point in 30 s, and with abstol=1e-10 added ran to its end in 629 s. The bench now takes the option line from benches/ramp.sp and refuses a ramp bench with none or more than one.

Mismatch draws after the power-down change
------------------------------------------
In the CI run of commit 8ae8fba (.ci/run on a clean clone) the segment INL worst of 30 was 0.525, 0.490, 0.623 and 0.564 LSB at tt, ss_hot, ss_cold and ff_hot, against 0.511, 0.520, 0.518 and 0.473 in the run of commit 65ffc39, and the DNL 0.194, 0.172, 0.214 and 0.174 against 0.146, 0.131, 0.161 and 0.133, although the devices added for power-down are off in run mode. ngspice draws each instance's mismatch in netlist order, so the sixteen new instances in ramp_bias and ramp_output moved the draws of every device after them. `signoff sim signoff/felspar_ramp.toml segments --corner ss_cold --samples 16` ran on three trees: commit 50428aa, before the change; the tree of commit 8ae8fba with every new device's drain tied to its own source, so that they conduct nothing but are drawn as before; and the CI run itself. The second equalled the CI run in every sample to four digits (INL of sample 15 0.6234 LSB in both, 0.3289 before the change; worst of the 16 samples 0.510 LSB before the change and 0.623 LSB in both after it), so the figures moved with the draws, not with the circuit. `make linearity-budget RUN=build/signoff/felspar_ramp` on the run of commit 8ae8fba split them as below.

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - INL through the path, worst / median (LSB)
     - worst INL at sample
     - array alone, worst / median (LSB)
     - worst array at sample
     - path bow at code 128, sigma / mean (LSB)
     - M5 copy bow, sigma / mean (LSB)
     - output stage bow, sigma / mean (LSB)
     - OUT at code 0, mean / sigma (mV)
     - OUT at code 0, lowest (mV)
     - lowest at sample
   * - tt
     - 30
     - 0.525 / 0.196
     - 15
     - 0.223 / 0.148
     - 19
     - 0.168 / -0.039
     - 0.079 / 0.005
     - 0.127 / -0.045
     - 118.2 / 19.7
     - 78.9
     - 15
   * - ss_hot
     - 30
     - 0.490 / 0.192
     - 15
     - 0.198 / 0.130
     - 19
     - 0.167 / -0.022
     - 0.076 / 0.024
     - 0.129 / -0.046
     - 112.2 / 18.3
     - 75.5
     - 15
   * - ss_cold
     - 30
     - 0.623 / 0.221
     - 15
     - 0.247 / 0.164
     - 19
     - 0.185 / -0.097
     - 0.084 / -0.052
     - 0.143 / -0.044
     - 120.0 / 23.4
     - 73.9
     - 15
   * - ff_hot
     - 30
     - 0.564 / 0.192
     - 29
     - 0.202 / 0.133
     - 19
     - 0.172 / -0.066
     - 0.089 / -0.002
     - 0.118 / -0.064
     - 112.1 / 16.1
     - 79.3
     - 15

The array alone holds 0.20 to 0.25 LSB worst of 30, and the output stage's bow sigma 0.12 to 0.14 LSB, as in the draw of commit 65ffc39 (0.22 to 0.27 and 0.13 to 0.17). Sample 15 is worst at three corners, and its OUT at code 0 is the lowest at all four (74 to 79 mV), the pedestal residue that T2 named. The row (0.8 LSB) is met at every corner; the stretch row (0.5 LSB) is missed in 6 of the 120 samples.

Logic power
-----------
The decoder and retiming register run in Icarus through d_cosim during the whole-ramp transient and draw no supply current there, so the power row left them out. Their power is now added after the run by meas.logic_power. The routed netlist is simulated in Icarus with the kit's cell models over the stimulus of the ramp deck (reset released at 100 ns, the 20 MHz clock, codes 0 to 255 one a period), and its VCD spans only the averaging window from 500 ns to 13.3 us. OpenSTA reads that VCD into the routed netlist with the flow's constraints, and the total of report_power (power_logic_mw) is added to the simulated VDDA and VDDD power (power_blocks_mw) to give power_mw. The simulation has zero delay, so glitches in the decoder are not counted, and the routed wire parasitics are left out, because the flow's SPEF exists only after a flow run. With the SPEF of one flow run the figure at tt rose from 28.8 to 29.8 uW. The typical Liberty (1.2 V, 25 C) stands for tt, the slow one (1.08 V, 125 C) for ss_hot and ss_cold, and the fast one (1.32 V, -40 C) for ff_hot, so the temperature is not that of the corner, which moves mainly the leakage.

Crossing runs after the output-stage change
-------------------------------------------
`signoff sim benches/crossings.toml segments buffer loop sleep step --corner ff_low_hot,ss_high_cold,ss_bcs_hot,ff_wcs_cold --samples 0 -j 2` (the command of make crossings) ran once on the extracted core at commit 65ffc39, beside the CI run of the same commit. The segment rows ran with VDDD at 1.08 V and at 1.32 V, and the table gives the worse of the two.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_low_hot
     - ss_high_cold
     - ss_bcs_hot
     - ff_wcs_cold
   * - segment INL without mismatch (LSB)
     - 0.052
     - 0.067
     - 0.213
     - 0.055
   * - segment DNL without mismatch (LSB)
     - 0.002
     - 0.002
     - 0.004
     - 0.001
   * - input impedance (Ohm)
     - 15.3
     - 7.0
     - 15.2
     - 6.7
   * - phase margin (deg)
     - 55.6
     - 52.6
     - 55.1
     - 53.1
   * - full-scale step (ns)
     - 35.2
     - 29.0
     - 35.1
     - 29.3
   * - sleep current (uA)
     - 1.25
     - 0.015
     - 0.084
     - 0.190

Every block worked and met its rows, except the power-down run at ss_high_cold with VDDD at 1.08 V, which stopped with 'timestep too small' 21 ps into its transient (the figure above is with VDDD at 1.32 V). The same case ran to its end in 2380 s on the earlier design, so the power-down state there converges narrowly on both. It is listed in signoff/pending. The segment INL without mismatch at ss_bcs_hot is the largest of the crossings; it was 0.33 LSB before the change of M5's second cascode.

After the power-down change the same command (make crossings) ran once more at commit db636a3, alone on the machine, in 4.5 minutes of wall time. Every row was met, and the power-down run at ss_high_cold with VDDD at 1.08 V ran to its end (0.0147 uA). The segment, input impedance, phase margin and step figures equalled those of the table above to the digits shown; the sleep current was 1.14, 0.015, 0.090 and 0.193 uA at ff_low_hot, ss_high_cold, ss_bcs_hot and ff_wcs_cold.

Headroom after the change
-------------------------
`signoff sim benches/output_stage.toml output_headroom --corner tt,ss_hot,ss_cold,ff_hot --samples 0 --schematic` (the headroom half of make output-stage) at commit 6156e8a gave Vds less Vdsat, PSP's own saturation voltage, for every MOS device of the follower and the output stage at codes 0, 128 and 255. The table lists each device, or group of equal fingers, with less than 50 mV at some code, by its worst code at each corner, in mV.

.. list-table::
   :header-rows: 1

   * - device
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - ramp_output xshift_sink_low
     - -110
     - -132
     - -96
     - -128
   * - ramp_output xbias_pc_sink_low
     - -109
     - -131
     - -94
     - -128
   * - ramp_output xtail_low
     - -108
     - -128
     - -93
     - -126
   * - ramp_output xbias_p_sink_low
     - -106
     - -126
     - -91
     - -124
   * - ramp_output xbias_pc_top
     - -64
     - -66
     - -53
     - -78
   * - ramp_fvf xm1c
     - -14
     - -12
     - 64
     - -75
   * - ramp_output xload_in
     - -38
     - -43
     - -19
     - -61
   * - ramp_output xload_out
     - -36
     - -49
     - -25
     - -50
   * - ramp_fvf xm (every finger or unit)
     - -12
     - -23
     - -4
     - -47
   * - ramp_output xpedestal_cascode
     - 97
     - 73
     - 214
     - -40
   * - ramp_output xcascode_in
     - 100
     - 84
     - 207
     - -16
   * - ramp_fvf xm3c
     - 80
     - 64
     - 158
     - -7
   * - ramp_output xload_out_cascode
     - 204
     - -7
     - 38
     - 384
   * - ramp_fvf xsink
     - 116
     - 96
     - 213
     - 6
   * - ramp_output xcascode_out
     - 198
     - 8
     - 80
     - 328
   * - ramp_fvf xm5c
     - 43
     - 29
     - 61
     - 19
   * - ramp_output xpedestal (every finger or unit)
     - 33
     - 23
     - 21
     - 41
   * - ramp_output xreturn
     - 32
     - 25
     - 25
     - 36
   * - ramp_fvf xm5cc
     - 212
     - 33
     - 46
     - 392
   * - ramp_output xmirror_out (every finger or unit)
     - 46
     - 33
     - 42
     - 38
   * - ramp_output xmirror_in (every finger or unit)
     - 45
     - 34
     - 42
     - 36
   * - ramp_output xload_in_cascode
     - 138
     - 122
     - 221
     - 45

The lower halves of the stacked sinks (the _low devices) and xbias_pc_top run in triode by design, since each pair acts as one longer device, and so do the booster's load diodes xload_in and xload_out. M1 and M1c lose their margin at ff_hot, where the input impedance is 14.8 Ohm against 25 and the step settles in 33.3 ns, and M3c, the pedestal cascode and the input cascode at ff_hot leave a segment INL without mismatch of 0.073 LSB there (the CI run of 65ffc39). The output cascode and the booster's output-side cascode are at the edge at ss_hot full scale, the corner where the step is slowest (38.3 ns). The booster holds the mirror's output drain at the input's level, so both sides of the mirror sit at the same small margin and the ratio does not depend on it to first order.

Linearity budget after the change
---------------------------------
`make linearity-budget RUN=build/signoff/felspar_ramp` on the CI run of commit 65ffc39 (.ci/run on a clean clone, extracted core, 30 samples a corner) split the segment INL as below. The path's bow at code 128 is taken against the straight line through codes 0 and 255 of the path plotted against the summed segment currents, so the array's own INL stays out of it, and it is the sum of the M5 copy's bow and the output stage's bow.

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - INL through the path, worst / median (LSB)
     - worst INL at sample
     - array alone, worst / median (LSB)
     - worst array at sample
     - path bow at code 128, sigma / mean (LSB)
     - M5 copy bow, sigma / mean (LSB)
     - output stage bow, sigma / mean (LSB)
     - OUT at code 0, mean / sigma (mV)
     - OUT at code 0, lowest (mV)
     - lowest at sample
   * - tt
     - 30
     - 0.511 / 0.236
     - 25
     - 0.245 / 0.138
     - 4
     - 0.183 / -0.020
     - 0.085 / 0.019
     - 0.146 / -0.039
     - 121.5 / 22.7
     - 66.3
     - 1
   * - ss_hot
     - 30
     - 0.520 / 0.206
     - 25
     - 0.220 / 0.123
     - 4
     - 0.181 / -0.005
     - 0.083 / 0.036
     - 0.145 / -0.040
     - 115.3 / 21.2
     - 63.0
     - 1
   * - ss_cold
     - 30
     - 0.518 / 0.267
     - 25
     - 0.269 / 0.151
     - 4
     - 0.206 / -0.075
     - 0.090 / -0.036
     - 0.165 / -0.038
     - 123.8 / 28.2
     - 54.0
     - 1
   * - ff_hot
     - 30
     - 0.473 / 0.228
     - 14
     - 0.223 / 0.125
     - 4
     - 0.179 / -0.050
     - 0.097 / 0.009
     - 0.134 / -0.059
     - 114.8 / 17.9
     - 71.7
     - 1

The array alone holds 0.22 to 0.27 LSB worst of 30, as before. Against the CI run of commit 445ff66 in Linearity budget above, the output stage's bow sigma fell from 0.18 to 0.25 LSB to 0.13 to 0.17, the path's mean bow from -0.11 to -0.33 LSB to -0.08 to -0.01, and the segment INL from 0.93 to 1.105 LSB to 0.47 to 0.52 LSB worst. The stretch row (0.5 LSB) is missed in 6 of the 120 samples, with sample 25 worst at tt, ss_hot and ss_cold.

Reference, power-down paths and the model from block benches
=============================================================

The entries below were met between commits a4a05f1 and b36a5e7, with `signoff sim` on the extracted core and the schematic bias, output stage and drivers, on scratch copies of the tree, at tt unless a corner is named. The model bench now builds the model from the segments, buffer and output_path benches of the sample that it compares, run one after another beside the whole ramp in a second ngspice process.

Reference pin above the headroom of a bench source
--------------------------------------------------
The reference was two VBNS units stacked as diodes, so IREF sat two gate-source voltages up: 0.900 V at ss_cold, 0.766 V at tt and 0.624 V at ff_hot. A cascoded PMOS source on a 1.08 V rail keeps its 10 uA within 1 % only up to about 0.78 V, so it could not feed the pin at ss_cold. The pin is now the reference diode itself (two VBNS units, drain on gate), at 0.361 V at tt, 0.426 V at ss_cold, 0.385 V at ss_hot and 0.293 V at ff_hot (wake_gap.iref_v, `signoff sim signoff/felspar_ramp.toml wake_gap` at each corner). The sinks that set VBP and VBPF keep their cascodes, whose gate line now comes from two units in series at the reference's density, fed at 3.7 uA by a PMOS mirror from a sink on the pin. Their units therefore sit at the diode's own drain voltage, as before, and the replica currents relative to IREF moved by less than 0.1 % at tt, ss_cold and ff_hot (operating point of the sleep deck in run mode). The gate line is joined to the pin in power-down, where the mirror is off. The benches feed IREF from a PMOS cascode source on a 1.08 V rail in benches/supplies.inc, which keeps 10 uA within 1 % up to 0.795 V at tt, 0.815 V at ss_cold, 0.770 V at ss_hot and 0.780 V at ff_hot (a DC sweep of the source alone).

A wide-swing input was tried first, with the pin on the gate of the reference units and a cascode above them. The units then sat at 0.18 to 0.21 V instead of their own gate-source voltage, and to carry 10 uA their gate rose by 5 to 8 mV. Every VBNS sink without a cascode took 5 to 10 % more current, the VBPC sink among them, and the level-shift sink in the drawn core moved X up to where Ib nears triode at ss_cold. On a scratch copy of the ss_cold wake deck the output was still 1.4 LSB off 400 ns after the release, against a settled output at 200 ns on the tree before the change. With the cascode line fed from a VBPF unit, and rep_d and vbpf_d pulled to VDDA in power-down, the line fell to 30 mV at the start of the wake pulse, because VBPF still sits at VDDA then, and VBP undershot to 0.39 V. The wake-up at ss_cold took 415 ns (`signoff sim signoff/felspar_ramp.toml wake --corner ss_cold`).

Power-down levels
-----------------
In power-down several nodes were held only by off devices. The replica source drain (rep_s) is now pulled to VDDA, and the foot of the VBN replica (vbn_s), the diode node of the VBNF replica (vbnf_r), VBNOC, the keeper midpoints of both wake helpers (help_pk_mid, help_fk_mid) and six stack midpoints of the output stage (sink_low, shift_mid, bias_p_mid, bias_pc_mid, tail_mid, load_in_low) are pulled to VSS. The inner node of the wake NAND (wake_m) goes to VDDA. The reference stays alive from its bench source, and the drains of the cascoded replica sinks (rep_d, vbpf_d) are held by their cascodes, which carry the sinks' leakage. The sleep current at ff_hot moved from 1.48 to 1.50 uA. At every corner, ss_cold included, a sleep run took 35 to 39 s and a wake run 242 to 271 s (`signoff sim signoff/felspar_ramp.toml sleep --corner C -j 1`, and the same for wake).

Three more paths were tried and dropped. Pulling rep_d and vbpf_d to VDDA left the sinks to pull them down at the release, and through the gate capacitance of the cascodes the cascode line fell with them (the 415 ns wake-up above). Pulling VBPC to VSS, with its branch opened at the top, turned the array cascodes on, but node_s only fell from VDDA to 0.16 V at tt while node_c stayed at 17 mV, because a PMOS cannot pull a node below its threshold. Raising VBN, VBNF and VBNC in power-down, with each replica opened at its foot, tied SUM, node_1 and node_3 to X at 1.8 mV, but the three foot switches with VDDA across them raised the sleep current at ff_hot from 1.50 to 3.91 uA (operating point of the sleep deck).

The nodes of the drawn core still have no path in power-down: node_s and node_c of every cell, DUMP, SUM, node_1, node_3, node_5 and node_5c. Every device around node_s and node_c is a PMOS, and DUMP reaches VSS only through its diode, while the latch drivers hold the dump switches on in reset. The follower nodes reach a held node only through M1, M1c, M3c and M5c, whose gate lines are diode replicas. A path for these nodes needs devices inside the drawn core.

Wake-up after a short sleep
---------------------------
The wake row starts from the power-down operating point, as after an infinite sleep. Between rows the sleep lasts microseconds, so the wake_gap bench holds code 255 until it settles, then PD high and RST_N low for 2 us, and releases both with code 128 waiting. The output came within 1 LSB of its value 500 ns after the release in 201.6 ns at tt, 247.5 ns at ss_hot, 167.1 ns at ss_cold and 240.4 ns at ff_hot, with runs of 247 to 262 s (`signoff sim signoff/felspar_ramp.toml wake_gap --corner C -j 1`).

At the crossings of benches/crossings.toml (`signoff sim benches/crossings.toml wake_gap --corner C -j 1`) the same bench gave 209.9 ns at ff_low_hot and 234.5 ns at ss_high_cold, but 305.8 ns at ss_bcs_hot and 301.7 ns at ff_wcs_cold, where the output approaches its final value from below with a time constant near 80 ns. The wake bench misses there too, on this tree (304.9 ns at ss_bcs_hot and 316.2 ns at ff_wcs_cold) and on the tree before the reference change (303.8 ns at ss_bcs_hot and 315.5 ns at ff_wcs_cold), so the tail comes with passives that run against the transistors and not with the short sleep. It was not traced further.

Block benches and the ramp drew different mismatch
--------------------------------------------------
ngspice draws the kit's mismatch instance by instance in netlist order. The ramp bench drives CLK, PD, RST_N and the code pins through eleven kit cells placed ahead of xdut, and felspar_ramp placed the line buffers, the clock tree and the latch drivers ahead of the analog blocks, while the segments, buffer and output_path decks place ramp_bias, ramp_core and ramp_output first. A 560 ns copy of the model bench's ramp deck of sample 1 with the old order gave IOUT at code 0 of 45.245 uA and OUT of 0.10244 V, against 52.004 uA and 0.12248 V in the segments and output_path benches of the same seed (65 LSB and 10 LSB apart). The analog blocks are now the first instances of felspar_ramp, and the model bench places xdut ahead of the bench's own kit cells. The same copy then gave 52.003 uA and 0.12259 V, as the whole ramp of `signoff sim signoff/felspar_ramp.toml model --corner tt --samples 3 -j 3` does. The order moves no figure of a run without mismatch, and none of the segments, buffer or output_path benches, which do not include the top. It gives the analog devices other draws in every whole-circuit deck (ramp, step, wake, sleep) run under mismatch, which the model row alone does among the rows. The bench refuses a ramp whose IOUT or OUT at code 0 differs from the block benches by more than 0.5 LSB, and the model's parameters refuse an output_path run whose IOUT at code 0 differs from the segments bench's by more than 0.01 LSB. The ramp is read 1 ns before code 1 reaches the pins, 399 ns after the wake-up, and in that run it was 0.029 to 0.057 LSB below at IOUT and 0.005 to 0.073 LSB above at OUT, where the wake-up has not quite settled.

Copy current bends with code
----------------------------
The segments bench reads each cell alone, and the output stage sees the sum only through the M5 copy. In `signoff sim signoff/felspar_ramp.toml segments --corner tt --samples 2` the copy's IOUT at codes 64, 128, 192 and 255 fell short of the summed cell currents by 0.02, 0.11, 0.27 and 0.51 LSB in sample 2, and stayed within 0.02 LSB of them in sample 1. A sweep of the output stage alone therefore cannot give the ramp. The output_path bench sweeps a sink beside the core held at code 0 and gives OUT against IOUT. Each of its levels is moved onto the scale of the summed cell currents by model/params.py, through the polynomial in IOUT of the segments bench's shortfall at its five path codes. Through that mapping the output_path sweep reproduced the segments bench's OUT at its five codes to within 0.0006 LSB in both samples, and the model's codes lay within 0.011 LSB of the transistor ramp's at every code from 5 to 254 in the three samples of the model row.

Code 255 read short of its static level
---------------------------------------
In the model row (`signoff sim signoff/felspar_ramp.toml model --corner tt --samples 3 -j 3`) the worst difference lies at codes 251 to 253 (0.069, 0.072 and 0.074 LSB) and is a tilt of the endpoint fit: the ramp reads code 255 0.066 to 0.074 LSB below the model, which equals the static transfer there, while every code from 5 to 254 agrees within 0.011 LSB. IOUT itself is 0.064 LSB short at code 255 in sample 1. At code 255 no cell is steered into the dump node, whose NMOS load then carries no current. A scratch transient of the three blocks of sample 1 stepped from code 253 to 254 and 255 showed the dump node fall from 0.166 V to 0.114 V 49 ns after the last step and to 0.063 V after 299 ns, with IOUT 0.054 LSB below its 299 ns value at 49 ns. The step from 253 to 254 left 0.007 LSB. Holding the code pins at 255 after the last code, as the model's testbench does, changed the three figures by less than 0.001 LSB. The model is static and cannot follow this tail, which takes a third of the row's limit. A standing current in the dump load at code 255 has not been tried.

Same-sample check tripped by the model fault
--------------------------------------------
The first cut compared IOUT and OUT at code 0 where the ramp reads code 0, 1 ns before the edge that ends it. Under tests/faults/lsb_line_skips_register.patch the 1-unit cell's line follows the CODE0 pin, so it is already on for code 1 there, and `signoff sim signoff/felspar_ramp.toml model --corner tt --samples 2 -j 2` on a patched copy stopped with "not one mismatch sample" (1.000 and 0.986 LSB at IOUT) and printed no error_lsb. The check now reads both 1 ns before code 1 reaches the pins, where the fault has not acted. The same run then gave error_lsb 2.05 and 1.99 LSB (worst at codes 3 and 1) with the same-sample readings of the unpatched run, and the row was missed as it must be.

Settling judged on ten samples
------------------------------
A first-order step of 0.5 V with tau 5 ns at 100 ns, sampled every 0.1 ns (tests/cases/settle_tau5.txt), settles to 0.5 LSB in 31.17 ns by hand. With --window-end at 120 ns, meas.settling took the final value from the last ten samples, which span 0.9 ns and moved by less than the band, and printed 19.08 ns with exit 0. With --lsb 2 the band of 1 V was wider than the step, and it printed 0 ns. The final value is now the time average over a span before the window end (--still-for, 10 ns by default), over which the output must stay within the band, and a band not narrower than the step or an LSB that is not positive is refused. The LSB windows of the step and wake benches are held to the same band. The record and its tests are in tests/cases and tests/test_settling.py.

The step bench now passes --still-for 10n and the wake bench --still-for 20n, the spans of the 200 samples at 50 ps and 0.1 ns that they passed before. Rerun on copies of the step and wake run folders of the CI run of d728e16, the wake-up figures were unchanged at all four corners, and the settling figures moved by at most 0.0009 ns (tt 31.5325 to 31.533 ns, ss_hot 38.3304 to 38.3313 ns, ff_hot 33.3105 to 33.3112 ns, ss_cold unchanged). The time average over 10 ns weighs the ends of the span by half and reaches 0.05 ns further back than the mean of 200 samples did, which moved the final values by at most 0.14 uV (0.00007 LSB) while the output still drifts slowly.

Binary input to meas.linearity
------------------------------
A binary file given to meas.linearity stopped with a UnicodeDecodeError traceback. The readers of meas.linearity, meas.waveform and meas.solution now go through one function that refuses a file that does not decode or holds a NUL byte, with the file's name and the offending byte, and the command exits 1 (tests/test_linearity.py).

Where the ramp bench's time goes
--------------------------------
ngspice's `rusage all` after a 2.5 us piece of the ramp deck at tt (the first 39 codes, run from the deck of the CI run of d728e16 with its options) gave 3500 time points, of which 305 were rejected, and 14479 Newton iterations, 4.1 a point, on 4654 equations. Of the 117 s of transient analysis, 102 s went to loading the matrix, 9 s to factoring it and 2.4 s to solving it. perf on the same piece put 63 % of the samples in psp103.osdi and 13 % in libm, most of it called from the PSP model, so the 953 MOS devices' evaluations make about three quarters of the time. libvvp, ivlng.vpi and digital.cm, the logic in Icarus and its bridges, took 0.03 %. The time points cluster at the clock edges: about 20 in each period in the nanosecond after the falling edge, where the switches move, and about 27 after the rising edge, where the clock tree and the line buffers switch while the output holds. tmax is not what limits the step, since 5 ns against 20 ns gave 3445 against 3500 points.

The options were compared on that piece, each against a second run of the piece with the CI run's options, by the code values read 1 ns before each falling edge, in LSB of the full tt ramp, and by the mean supply currents from 500 ns to 2.45 us. The first run of the piece matched the CI run's own first 39 codes to 0.0000006 LSB. The times are wall times with the other runs of the machine beside them, which moved them by up to 15 % (the same deck took 122 s and 126 s), so the iteration counts are the firmer guide.

==============================================  ==========  ===========  ========  ================  =========
options (method=gear abstol=1e-10 throughout)   iterations  time points  time (s)  worst code (LSB)  VDDD mean
==============================================  ==========  ===========  ========  ================  =========
reltol=3e-4 xtrtol=20 (the CI run's)            14479       3500         122       0                 0
the same with tmax 20 ns                        14569       3445         131       0.018
the same with method=trap                       13248       3007         126       0.008             +2.3 %
the same with vntol=1e-5                        14261       3500         147       0.00001           0.0 %
reltol=1e-3 xtrtol=20                           11607       2789         117       0.0013            -0.06 %
reltol=1e-3 xtrtol=20 klu                       11654       2789         113       0.0013            -0.06 %
reltol=2e-3 xtrtol=20 klu                       11033       2473         101       0.0026            -8.5 %
reltol=3e-4 xtrtol=100 klu                      11221       2593         100       0.0028            -9.8 %
reltol=1e-3 xtrtol=100 klu                      10141       2144         94        0.0023            -7.1 %
reltol=1e-3 xtrtol=1000 klu                     9832        1987         94        0.0029            -28 %
==============================================  ==========  ===========  ========  ================  =========

The VDDA mean current moved by less than 0.001 % in every row. KLU cut the factor time from about 9 s to 3 s. The looser trtol and reltol saved up to a third of the iterations and kept every code within 0.003 LSB, but they integrate the switching charge on VDDD with fewer points and lost 7 to 28 % of its mean current. reltol=1e-3 xtrtol=20 with KLU saved 20 % of the iterations and kept the VDDD current within 0.06 % on the piece, but failed on the whole ramp at ff_hot (below), so the ramp bench keeps its options. No option tried came near the factor of two, because the step is held down by the breakpoints at the clock edges and each point takes four to five iterations of the whole PSP netlist, whatever the tolerances.

The schedule of the CI run of d728e16, read from the times of the files in its run folders, shows where the wall time goes. The spec rows start with the 120 segments samples and the buffer, loop, step, wake and sleep runs, in the order of the locked rows, and the four ramps start 8.4 minutes in and the three model samples 10.0 minutes in, each taking 15 to 16 minutes with the machine full, so the spec rows end at 25.4 minutes. The faults then run side by side, and signoff gives each of them an equal share of the cores for its whole run, 8 // 3 = 2 here. The reset fault ends at once and the bypass fault after 2.8 minutes on the loop row, while the fault on the model row runs its three samples two at a time, 11.1 and 11.7 minutes for the first two and 11.1 minutes for the third, and ends 22.3 minutes after the faults began. For most of that time six of the eight cores are idle.

The whole ramp with reltol=1e-3 xtrtol=20 and KLU (`signoff sim signoff/felspar_ramp.toml ramp --corner tt` on the working tree, beside other runs) took 8.6 minutes and wrote 14301 time points against the CI run's 17506. Against the CI run of d728e16, no sampled code moved by more than 0.0013 LSB, the INL of no code by more than 0.0020 LSB and the DNL by more than 0.0015 LSB. The figures were INL 0.0714 LSB (0.0712 in CI), DNL 0.0636 LSB (0.0635) and power 0.87594 mW (0.87597), with 0.00567 mW on VDDD (0.00569).

The fault on the model row, the 1-unit line taken from the CODE0 pin, shows from the first code of the ramp. The 2.5 us piece above with that line's buffer fed from CODE0 gave a DNL of -2.00 and +1.98 LSB in turn from code 1 on, against 0.016 LSB at most without the fault. A row on a short whole-circuit transient at tt would therefore catch it in a few minutes, where the model row takes three whole ramps.

The same options at ss_cold gave INL 0.4323 LSB (0.4319 in CI), DNL 0.1330 LSB (0.1330) and power 0.75464 mW (0.75485), with the codes within 0.0018 LSB and the VDDD power 4.5 % low, in 8.3 minutes. At ff_hot the codes moved by up to 0.0045 LSB and the INL of one code by 0.0086 LSB against the CI run, past the 0.005 LSB that a change may move it, so the option line of benches/ramp.sp was left as it was. ss_hot was not run. KLU alone moved no code of the tt piece by more than 0.000002 LSB (107 s against 116 s on a scratch copy of the deck) and is the one change left to try on whole ramps.

Model row on the first codes
----------------------------
`python3 -m model.bench --codes 20` builds the model as the model row does and stops the transistor ramp after code 19. It takes every code's level from its own code 0 and gives the worst difference in LSB of the model's whole ramp (start_error_lsb). The first twenty codes hold the wake-up, every binary cell and the carry into the first unary cell. Run without mismatch (`signoff sim signoff/felspar_ramp.toml model_start --corner tt,ss_hot,ss_cold,ff_hot -j 4` at commit b38d131's circuit), it gave 0.036 LSB at tt and 0.037 LSB at ff_hot, each in about 90 s, against about 11 minutes for a sample of the model row. At ss_hot it gave 0.309 LSB. At ss_cold the bench stopped, because the ramp's code 0 read 0.43 LSB above the block benches at IOUT and 0.65 LSB above at OUT.

The row model_start therefore runs at tt alone, and the LSB-line fault is aimed at it. On a patched copy (`signoff sim ... model_start --corner tt -j 1`) it gave 2.004 LSB at code 19, in 64 s for the ramp.

Ramp start at the slow corners
------------------------------
The difference at ss_hot is the wake-up, not the model's static levels. Code by code against the model, the ramp read +0.284, +0.191, +0.126, +0.092 and +0.051 LSB at codes 0 to 4, and within 0.03 LSB from code 8 on. The whole ramps of the CI run of b36a5e7 show the same: their INL at ss_hot (0.305 LSB) and ss_cold (0.414 LSB) is the endpoint fit tilted by a high code 0, with codes 1 to 5 at -0.09 to -0.25 LSB (ss_hot) and -0.13 to -0.35 LSB (ss_cold), while tt and ff_hot stay within 0.072 LSB.

The first 1.5 us of that ramp at ss_cold, rerun from its CI deck with the bias lines saved, showed OUT 1.77, 0.93 and 0.38 mV above its level at the end of code 0 at 400, 449 and 499 ns, 300 to 400 ns after the release, a decay with a time constant near 55 ns. The output stage's BOOST node moved with it (-0.85, -0.38 and -0.14 mV), and IOUT by half as much, while VBP, VBPC and the NMOS bias lines were within 0.12 mV at 449 ns. At tt OUT was within 0.04 mV. The wake-up row holds 1 LSB, so the tail is within the specification, but at the slow corners the ramp's first codes carry it. It has not been traced into the output stage.

KLU on the whole ramp
---------------------
The ramp decks of the CI run of b36a5e7 at tt and ff_hot, rerun by ngspice in copies of their run folders with klu added to the option line, moved no sampled code by more than 0.00002 LSB, the INL and DNL of no code by more than 0.00003 LSB, and the supply powers not in the six digits printed. Each took 8.7 and 9.4 minutes beside six other runs, against 11.5 and 12.2 minutes in the CI run with eight. benches/ramp.sp took klu in commit db936b0, and the model bench with it. It was taken out again with the power-down holds of the drawn core (below), so that the benches are those of the last CI run that passed, although a copy of the stopped deck without klu stopped in the same place.

Power-down holds in the drawn core
----------------------------------

The runs below were made with `signoff sim` on the extracted core, on the tree of commit b38d131 with this change applied. The figures given for before the change come from the same commands on a copy of b38d131, except for the wake-up times, which are those recorded for that commit and were not rerun.

This change was committed as 9d48a90 and taken out again in the next commit but one, for the reason given at the end of this section. In it ramp_core took PD (VDDD level) and PDB_A (VDDA level) as ports and held its own nodes in power-down. In every cell a PMOS of 0.3/1 um gated by PDB_A pulls node_s to VDDA, and an NMOS of 0.3/0.13 um gated by PD pulls node_c to VSS. DUMP has one more such NMOS, and SUM, node_1, node_3 and node_5 have two fingers each. The NMOS holds are as short as the kit allows, because a longer sg13_lv_nmos leaks more at ff_hot as its threshold falls with length. A scratch operating point at ff and 85 C, with 0.35 V across a 0.3 um wide device and its gate at VSS, gave 0.26 nA at 0.13 um, 3.4 nA at 0.5 um and 3.8 nA at 1 um. In run mode the holds leak 77 pA into each node_s and 0.25 to 0.30 nA out of each node_c at ff_hot, at most 0.08 % of one unit (operating points at codes 0 and 255 of a copy of the deck of `signoff sim signoff/felspar_ramp.toml buffer --corner ff_hot`).

The node_c and dump holds are drawn in a column right of the switch ports, each with its own substrate tie, between a PD riser and a VSS riser. The node_s holds stand in an n-well column left of the node_s trunks, each strapped to its own trunk, and the level-shift resistor moved 7.7 um further left to make room. The follower holds are one block of eight fingers beside the level-shift sink, and its PD line runs on to the riser. The drawn area grew from 45,250 to 48,893 um2. `signoff run signoff/ramp_core.toml` ended SIGNOFF PASS, with core_zin at 15.15 Ohm and the planted layout fault caught by LVS.

node_5c has no hold. With a hold on node_5c as well, the sleep current at ff_hot rose from 1.495 to 2.606 uA, and to 2.593 uA with VDDD at 1.08 V (`signoff sim signoff/felspar_ramp.toml sleep --corner tt,ss_hot,ss_cold,ff_hot -j 3`), over its 2 uA row. IOUT is held at VDDA in power-down, so all of VDDA stands across the M5 copy (M5cc, M5c and M5 in series, every gate at VSS). Left to leakage, that voltage was shared down the stack. With node_5c at VSS it fell across M5cc alone, and an operating point of the sleep deck at ff_hot on the schematic put 2.7 uA through M5cc. A diode-connected finger from node_5c to a PD switch was tried next. At ff_hot it carried 0.4 nA against the 295 nA that M5c passes into the held node_5, so it set nothing and was dropped. node_5c now reaches node_5 through the channel of M5c.

The levels below were read at 399 ns from copies of the sleep decks of the same command on the final tree, with the core nodes saved. Before the change node_s sat at 1.164, 1.056 and 1.276 V, node_c at 17, 83 and 16 mV and node_5c at 50, 38 and 63 mV at tt, ss_cold and ff_hot.

=============================  ===========  ===========  ===========
node                           tt           ss_cold      ff_hot
=============================  ===========  ===========  ===========
node_s, 19 cells, below VDDA   2 uV         under 1 uV   0.16 mV
node_c, 19 cells               0.2 uV       under 1 uV   11 uV
DUMP, SUM, node_1, node_3      under 1 uV   under 1 uV   22 uV or less
node_5                         8 uV         under 1 uV   0.35 mV
node_5c                        40.8 mV      32.2 mV      49.8 mV
=============================  ===========  ===========  ===========

Since node_s now sits at VDDA, the array cascodes have all of VDDA across them, and at ff_hot the node_s holds carry 70 nA in all, the node_c holds 72 nA and the node_5 hold 295 nA. The sleep current was 0.070, 0.097, 0.0042 and 1.647 uA at tt, ss_hot, ss_cold and ff_hot, against 0.067, 0.090, 0.0047 and 1.495 uA before, and 1.647 uA at ff_hot with VDDD at 1.08 V.

`signoff sim signoff/felspar_ramp.toml wake wake_gap --corner tt,ss_hot,ss_cold,ff_hot -j 3` gave a wake-up of 212.6, 214.4, 190.4 and 241.1 ns at tt, ss_hot, ss_cold and ff_hot (207.5, 213.1, 211.5 and 240.7 ns recorded before), and after the 2 us gap 211.0, 245.9, 166.9 and 241.0 ns (201.6, 247.5, 167.1 and 240.4 ns), with runs of 305 to 338 s, three at a time.

Run mode moved little. At tt the phase margin was 53.57 degrees against 53.81, the follower's crossover at code 255 409.1 MHz against 410.9 MHz, and the step 31.48 ns against 31.64 ns (`signoff sim signoff/felspar_ramp.toml step loop --corner tt -j 3`). The step at ss_hot took 38.23 ns (38.45 ns before) and the input impedance at ff_hot was 15.148 Ohm (15.098 Ohm). The segment INL without mismatch was 0.0414 LSB at tt and 0.0933 LSB at ss_cold, within 0.00002 LSB of before.

The segment figures under mismatch moved with the draws. `signoff sim signoff/felspar_ramp.toml segments --corner tt --samples 2 -j 3` gave an INL of 0.178 and 0.140 LSB (0.112 and 0.099 before) and a DNL of 0.191 and 0.094 LSB (0.078 and 0.065), and the same at ss_cold with 4 samples an INL of 0.156, 0.201, 0.705 and 0.370 LSB (0.186, 0.114, 0.162 and 0.148) and a DNL of 0.212, 0.102, 0.120 and 0.150 LSB (0.084, 0.072, 0.170 and 0.096). The extraction lists the new devices among the array's, so every device after them draws anew. Copies of the run folders of sample 1 at tt and samples 3 and 4 at ss_cold, with each hold's drain and source both on its held node so that it conducts nothing but is drawn as before, gave 0.1776, 0.7046 and 0.3697 LSB, equal to the runs to four digits. Sample 3 at ss_cold comes within 0.1 LSB of the 0.8 LSB row, and the rows of 30 samples at four corners have not been run with the new draws.

The segment rows with the new draws were run in full before the change was committed (`signoff sim signoff/felspar_ramp.toml segments --corner tt,ss_hot,ss_cold,ff_hot --samples 30 -j 8` on the tree of commit 9d48a90). The INL worst of 30 was 0.570, 0.511, 0.705 and 0.567 LSB at tt, ss_hot, ss_cold and ff_hot, each at sample 3, which is the one sample of each corner above the 0.5 LSB stretch goal. The DNL worst was 0.191, 0.169, 0.212 and 0.173 LSB, each at sample 1. Every sample met the 0.8 and 0.5 LSB rows, and the rows with the supplies apart were unchanged (INL 0.093 LSB at ss_cold, 0.071 LSB at ff_hot).

In the CI run of commit 9d48a90 (.ci/run on a clean clone, with make model-linearity beside it) the whole ramp at tt stopped on "timestep too small" at 245.2 ns, at node ref_bias of the bench's reference source, while every other run met its row. Copies of its deck to 600 ns stopped at the same point with and without KLU. With 1 pF on ref_bias and on ref_cascode the copy ran on, but in the CI run of commit 668f449, which took those capacitors, the model row's ramp of tt sample 3 stopped at 243.6 ns in the same way. Copies of the ramp decks of that run, each with one option changed, passed or stopped from deck to deck: rshunt=1e12 stopped sample 2 at 241.8 ns, gmin=1e-11 stopped sample 2 and passed sample 3 and the tt ramp, and abstol=1e-11, reltol=1e-4, xtrtol=7 and tmax 1 ns each passed sample 2. A probe of sample 2 showed the stop where the wake pulse ends: wake fell from 1.18 to 0.21 V between 242 and 246 ns, and IREF dipped by 9 mV. With no option that holds on every deck, the holds, the capacitors and KLU were taken out again, so that the benches are those of the CI run of b36a5e7. The cause of the stops at the end of the wake pulse is not traced.

CI with the model fault on a short row
--------------------------------------
.ci/run on a clean clone of commit e10f435, with an empty HOME and nothing else on the machine, ended SIGNOFF PASS for both configurations in 1993 s of wall time and 230.4 CPU-minutes: 1811 s for the spec rows and 131 s for the faults, where the LSB-line fault reran only the model_start row. Every run took about 30 % longer than the same decks in the run of b36a5e7 (whole ramps 15 to 16 minutes against 11.5 to 12.2, the 120 segments runs 2917 against 2321 CPU-seconds), which was not traced, so the wall time stays above 30 minutes.
