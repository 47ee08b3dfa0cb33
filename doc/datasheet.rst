Felspar-Ramp datasheet
======================

.. include:: run_name.rst

Description
-----------

Felspar-Ramp is an 8-bit current-steering ramp DAC for the column-parallel single-slope converters of an image sensor. It runs at 20 MS/s from 1.2 V supplies in IHP SG13G2 on the sg13_lv devices, and drives the 1 pF of the column comparators with a ramp from about 0.1 V at code 0 to 0.6 V at code 255 (tt). One LSB is about 1.96 mV.

The array contains 255 PMOS cascode units of 0.39 uA, grouped into fifteen unary cells of 16 units and binary cells of 8, 4, 2 and 1. A switch pair steers each cell either into the summing node (SUM) or into a dump node held near the same level. A flipped-voltage-follower current buffer holds SUM near 0.39 V (tt) at every code, so the unit drains do not move with the code and the output impedance of the sources does not bend the ramp. The buffer's copy transistor M5 takes a quarter of the current that the buffer sinks out of IOUT, in the output stage. There a pedestal current is subtracted, so that the PMOS mirror's input runs from about 10 uA at code 0 to 35 uA at code 255. The mirror has a ratio of 8, a sink of about 35 uA at its output drain takes the code-0 current back out, and a gain-boosted output cascode drives the rest into a kit rppd load of about 2.5 kOhm at OUT.

The decoder and retiming register (ramp_logic) turn CODE[7:0] into fifteen thermometer lines and four binary lines on the rising edge of CLK, and nineteen latch drivers pass them to the switch pairs on the falling edge. Every bias line is derived from a 10 uA reference current at IREF. The DAC is powered down between rows by PD, and wake circuits charge the main bias lines when PD falls.

Block diagram
-------------

::

    CODE[7:0], CLK, RST_N     seg[18:0]                 SUM ~0.39 V            IOUT                OUT
    ---> ramp_logic ---> 19 x ramp_driver ---> ramp_core: array -> switches -> follower ---> ramp_output ---> rppd || 1 pF
                                                  ^ VBP, VBPC           DUMP  ^ VBN, VBNF, VBNC,    ^ VBPF, VBNO, VBNOC
    IREF, PD -------------------------> ramp_bias --------------------------- VBNK, VBNS, VBPF ---+

ramp_core (array, switch pairs and follower) is the drawn block. ramp_bias, ramp_output and ramp_driver are schematics in spice/, and the top level felspar_ramp contains the kit's buffers and clock tree between the logic and the drivers.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 54

   * - port
     - direction
     - level
     - function
   * - VDDA
     - supply
     - 1.08 to 1.32 V
     - bias, array, buffer and output stage
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic, clock tree and latch drivers
   * - VSS
     - ground
     - 0 V
     - ground of both supplies
   * - IREF
     - input
     - about 0.77 V at tt
     - 10 uA reference current, sourced into the pin in every mode
   * - PD
     - input
     - VDDD logic
     - power-down, active high
   * - RST_N
     - input
     - VDDD logic
     - asynchronous reset of the register to code 0, active low
   * - CLK
     - input
     - VDDD logic
     - 20 MHz clock
   * - CODE7 to CODE0
     - input
     - VDDD logic
     - binary code, CODE7 the MSB
   * - OUT
     - output
     - about 0.1 to 0.6 V at tt
     - ramp into the 1 pF comparator line

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 28

   * - parameter
     - min
     - typical
     - max
     - unit
   * - VDDA
     - 1.08
     - 1.2
     - 1.32
     - V
   * - VDDD, independent of VDDA within its range
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - IREF current
     -
     - 10
     -
     - uA
   * - CLK frequency, 50 % duty cycle
     -
     - 20
     -
     - MHz
   * - load at OUT
     -
     - 1
     -
     - pF

The reference current should come from a supply of its own rather than from VDDA. The benches feed it through 10 MOhm in parallel with 1 pF. The logic inputs are driven by kit cells from VDDD in every bench.

Electrical characteristics
--------------------------

The figures below come from |run|. signoff runs each bench as an ngspice deck at four corners.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 20 28

   * - corner
     - MOS process
     - VDDA and VDDD
     - temperature
     - resistors, capacitors
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ss_cold
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

The rows from the segment currents are run with 30 fixed-seed mismatch samples at each corner. For these the typical column gives the median of the tt samples, and the worst column names the sample. The source column says what was simulated. ramp_core is simulated from its capacitance-only extraction and the other blocks from their schematics with estimated wire loads. signoff's values file calls every figure "schematic", so the generator reads the source from the netlists of each bench's runs instead. A missed row stands in signoff/pending with its cause and best figure, and the attempts to close it are recorded in the design notes.

.. the tables below are written by make datasheet from the run's values and report

.. include:: characteristics.rst

The active power is split by supply below, at tt over the full ramp. VDDA and VDDD are the averaged supply currents of the whole-ramp transient. VDDD there carries the latch drivers, the clock tree and the segment line buffers, while the decoder and register run in Icarus and draw nothing. Their own power is taken from OpenSTA on the routed netlist, with the switching activity of the same stimulus from an Icarus run of that netlist and without wire parasitics, and is added to give the figure of the power row.

.. include:: power.rst

The whole-ramp rows come from the complete circuit with the logic running in Icarus through ngspice's d_cosim. Each code is read 1 ns before the falling clock edge that ends it, and INL and DNL use the endpoint fit. The ramp starts 400 ns after PD falls, so any wake-up tail that outlasts that time shows in the first codes.

.. figure:: ramp.png
   :width: 800

   Whole ramp at OUT with its INL and DNL at tt and at the corner with the worst whole-ramp DNL, from |run|, plotted by ``make datasheet``. At ss_cold the first codes carry the wake-up's tail, about 0.4 LSB high 300 to 500 ns after PD falls in the wake-up figure below, which the endpoint fit spreads over the ramp.

Linearity through the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The real-number model (model/felspar_ramp_model.sv) builds the whole ramp from the nineteen segment currents and the output path's transfer of one mismatch sample. Fed with the segments bench's results of every sample of |run|, it gives the INL and DNL of the whole ramp through the model at each corner, beside the segments bench's own figures for the same samples; the sample that gives each worst figure is in brackets, and the last column is the largest difference of the two INL figures over the samples. model/linearity.py writes the table through ``make datasheet``; ``make model-linearity`` does the same with segments runs of its own, outside CI. The model row holds the model to whole transistor ramps at tt only, in three samples, so the other corners rest on the model's equations and not on a comparison there.

.. include:: model_linearity.txt
   :literal:

Output noise
~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in a transient, so the output noise is an estimate from .noise at static codes. benches/noise.sp holds the switch gates at codes 0, 128 and 255 through kit cells, as the buffer bench does, and integrates the noise at OUT from 1 kHz to 10 MHz. The output pole (2.5 kOhm with 1 pF, about 64 MHz) lies above that band. The figures below are from ``make noise`` on commit 6156e8a, at tt, with the extracted core and the schematic bias and output stage.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - code
     - output noise, 1 kHz to 10 MHz (uV rms)
     - in LSB of 1.96 mV
   * - 0
     - 492
     - 0.25
   * - 128
     - 571
     - 0.29
   * - 255
     - 663
     - 0.34

At code 255 the noise density at OUT is 496 nV/rtHz at 100 kHz and 230 nV/rtHz at 1 MHz. The deck also checks that the kit's rppd resistors make noise in .noise, because the load is one. A lone rppd of the load's size at 200 uA gave 1.001 times the density of a plain resistor of the same value at 10 MHz. The estimate leaves out what the switching adds, such as charge injection, clock feedthrough and the drivers' supply noise.

Power-down and wake-up
----------------------

PD high turns the analog blocks off. Every power-down switch takes its gate from a level shifter into the VDDA domain, so VDDD may sit below VDDA. The reference current keeps flowing into its diode at IREF, the bias lines are pulled to their off levels, the output cascode is turned off and OUT falls to near VSS. IOUT and the lines inside the output stage are driven to VDDA or VSS and the follower's M3 gate to VSS, so that these levels are not left to leakage; the unit array's source and cascode nodes still are. RST_N should be held low while PD is high. The register then holds code 0, and the power-down current rows are measured in that state.

When PD falls, a wake pulse of about 100 ns connects helper diodes to VBP and VBPF, so both lines land near their level at the corner before their references take over. The VBP helper is ten times the array replica, at the replica's own length and current density. The VBPF helper has ten units of the VBPF reference device against the reference's three, fed by 18 sink units against the reference's six, so it runs at nearly the reference's current density. During the same pulse a third helper adds half of the level-shift sink's current to it, which charges the level shift's bypass capacitor, empty after power-down. The wake-up row releases PD and RST_N together at code 128. The code is then taken on the next rising edge of CLK and reaches the switches on the falling edge after it, and those 50 ns are counted. Wake-up ends when OUT stays within 1 LSB of its value 2 us after the release.

.. figure:: wake.png
   :width: 800

   OUT after PD falls at code 128 at each corner, and its error against the value 2 us later, with the 1 LSB band and the specification's limit, from |run|, plotted by ``make datasheet``.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - parameter
     - min
     - typical
     - max
     - unit
   * - CLK period
     -
     - 50
     -
     - ns
   * - CODE and RST_N set-up to the rising edge of CLK
     - 25
     -
     -
     - ns
   * - CODE and RST_N hold after the rising edge of CLK
     - 25
     -
     -
     - ns
   * - latency, from the rising edge that takes a code to the end of its output period
     -
     - 1.5
     -
     - CLK periods

The register takes CODE on the rising edge of CLK. The latch drivers are transparent while CLK is low, so the switches move on the next falling edge, half a period later, and OUT holds the new level until the following falling edge. The code should be read at OUT just before that edge (the ramp bench reads it 1 ns before), 1.5 periods after the rising edge that took it. The benches and the logic's timing run change CODE and RST_N on the falling edge of CLK, half a period from the rising edge on either side. Shorter set-up and hold times are not characterised.

RST_N low clears the register to code 0 at once. The drivers pass code 0 to the switches while CLK is low, which steers every cell to the dump node and leaves OUT at the pedestal. The release of RST_N is timed against the rising edge as a recovery and removal check.

A full-scale step settles into its 0.5 LSB band within the time given in the characteristics table, counted from the falling edge that moves the switches.

.. figure:: step.png
   :width: 800

   Full-scale steps from code 0 to 255 and back, at tt and at the corner with the slowest settling, with the error against the settled level and the 0.5 LSB band, from |run|, plotted by ``make datasheet``.

Layout
------

ramp_core (the unit array, the switch pairs and the follower buffer) is drawn by layout/ramp_core.py from the kit's PCells, and ``make layout`` writes it to build/layout/ramp_core.gds. The 255 units and their cascodes sit in an 18 by 18 grid inside a ring of dummies. Each unary cell is made of four quarter-turn groups of four units with equal first and second moments, so linear and quadratic gradients cancel, and the binary cells are placed at the centre. The switch pairs sit in their own n-wells beside the array, and M3 and M5 are interdigitated between dummies with their cascodes laid out the same way. ramp_bias, ramp_output and the drivers are not drawn.

signoff/ramp_core.toml signs off the drawn core in the same run as the characteristics:

.. include:: layout.rst

.. figure:: ../layout/ramp_core.png
   :width: 600

   ramp_core as drawn, plotted by ``make layout-plot`` and committed at 292bdbb.

Logic
-----

ramp_logic (rtl/ramp_logic.sv) contains the decoder and the 19-bit retiming register with an asynchronous active-low reset. The four MSBs give the fifteen thermometer lines seg0 to seg14, where line k is high when CODE[7:4] exceeds k. The four LSBs pass straight to seg15 to seg18, the binary cells of 1, 2, 4 and 8 units. Each line leaves the logic through a kit sg13g2_buf_2, and a two-level tree of sg13g2_buf_2 clocks the drivers, ten on one branch and nine on the other. The logic goes through the kit's stock OpenROAD flow and is timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate.

Routed area, slacks and violations of the flow bench in |run|:

.. the table below is written by make datasheet from the flow bench of the run

.. include:: logic.rst
