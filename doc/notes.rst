Design notes
============

Each entry is a failure met while the design was brought up, with its cause and the fix that is now in the netlists. The figures were read from bring-up runs of the decks in benches/ or of scratch decks, with `signoff sim` or plain ngspice, on the working tree between commits 63dc348 and 8d4e402, at tt unless a corner is named. They were not run again afterwards.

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
