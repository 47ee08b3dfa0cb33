Felspar-Ramp datasheet
======================

.. generated run by meas/datasheet.py through make datasheet, from the sign-off run of commit d728e16 (build/signoff/felspar_ramp); do not edit

.. |run| replace:: the ``.ci/run on a clean clone`` run of commit d728e16 (build/signoff/felspar_ramp)

.. end of generated run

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

The rows from the segment currents are run with 30 fixed-seed mismatch samples at each corner, and the model row with 3 at tt. For these the typical column gives the worst of the tt samples, as the README's results table does. The at column gives the corner of each worst figure, with its sample where the row has samples. The source column says what was simulated. ramp_core is simulated from its capacitance-only extraction and the other blocks from their schematics with estimated wire loads. signoff's values file calls every figure "schematic", so the generator reads the source from the netlists of each bench's runs instead. A missed row stands in signoff/pending with its cause and best figure, and the attempts to close it are recorded in the design notes.

.. generated characteristics by meas/datasheet.py through make datasheet, from the sign-off run of commit d728e16 (build/signoff/felspar_ramp); do not edit

The specification's rows:

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 10 12 10 16

   * - parameter
     - limit
     - typical (tt)
     - worst
     - at
     - state
     - source
   * - INL from the segment currents
     - at most 0.8 LSB
     - 0.525 LSB (worst of 30)
     - 0.623 LSB
     - ss_cold sample 15
     - met
     - extracted core, schematic bias and output
   * - INL from the segment currents, stretch goal
     - at most 0.5 LSB
     - 0.525 LSB (worst of 30)
     - 0.623 LSB
     - ss_cold sample 15
     - missed (stretch goal)
     - extracted core, schematic bias and output
   * - DNL from the segment currents
     - at most 0.5 LSB
     - 0.194 LSB (worst of 30)
     - 0.214 LSB
     - ss_cold sample 25
     - met
     - extracted core, schematic bias and output
   * - summing-node input impedance at 10 MHz
     - at most 25 Ohm
     - 9.38 Ohm
     - 14.8 Ohm
     - ff_hot
     - met
     - extracted core, schematic bias and output
   * - phase margin, every local loop
     - at least 45 deg
     - 53.8 deg
     - 52.9 deg
     - ss_cold
     - met
     - extracted core, schematic bias and output
   * - full-scale step to 0.5 LSB, both directions
     - at most 40 ns
     - 31.5 ns
     - 38.3 ns
     - ss_hot
     - met
     - extracted core, schematic bias, output and drivers
   * - wake-up at mid-scale to 1 LSB
     - at most 300 ns
     - 206 ns
     - 262 ns
     - ff_hot
     - met
     - extracted core, schematic bias, output and drivers
   * - wake-up, stretch goal
     - at most 150 ns
     - 206 ns
     - 262 ns
     - ff_hot
     - missed (stretch goal)
     - extracted core, schematic bias, output and drivers
   * - VDDA current in power-down
     - at most 2 uA
     - 0.0673 uA
     - 1.48 uA
     - ff_hot
     - met
     - extracted core, schematic bias, output and drivers
   * - active power, full 20 MS/s ramp
     - at most 0.9 mW
     - 0.876 mW
     - 0.876 mW
     - tt
     - met
     - extracted core, schematic bias, output and drivers
   * - INL of the whole ramp
     - at most 0.8 LSB
     - 0.0712 LSB
     - 0.0712 LSB
     - tt
     - met
     - extracted core, schematic bias, output and drivers
   * - DNL of the whole ramp
     - at most 0.5 LSB
     - 0.0635 LSB
     - 0.133 LSB
     - ss_cold
     - met
     - extracted core, schematic bias, output and drivers
   * - model INL against the transistor ramp, worst difference
     - at most 0.2 LSB
     - 0.119 LSB (worst of 3)
     - 0.119 LSB
     - tt sample 3
     - met
     - model
   * - logic testbench failures
     - at most 0
     - 0
     - 0
     - no corner
     - met
     - RTL in Icarus
   * - unknown outputs after reset
     - at most 0
     - 0
     - 0
     - no corner
     - met
     - RTL in Icarus
   * - setup slack, slow corner, 5 % derate
     - at least 0 ns
     - no tt run
     - 24.1 ns
     - slow Liberty corner
     - met
     - routed netlist, OpenSTA
   * - hold slack, fast corner, 5 % derate
     - at least 0 ns
     - no tt run
     - 0.272 ns
     - fast Liberty corner
     - met
     - routed netlist, OpenSTA
   * - router and antenna violations
     - at most 0
     - 0
     - 0
     - no corner
     - met
     - routed netlist, OpenSTA

The design's own rows, which hold the specification's limits at the supply crossings that bind:

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 10 12 10 16

   * - parameter
     - limit
     - typical (tt)
     - worst
     - at
     - state
     - source
   * - VDDA current in power-down, VDDA 1.32 V, VDDD 1.08 V
     - at most 2 uA
     - no tt run
     - 1.48 uA
     - ff_hot vddd=1.08
     - met
     - extracted core, schematic bias, output and drivers
   * - INL from the segment currents, VDDA 1.32 V, VDDD 1.08 V
     - at most 0.8 LSB
     - no tt run
     - 0.0731 LSB
     - ff_hot vddd=1.08
     - met
     - extracted core, schematic bias and output
   * - DNL from the segment currents, VDDA 1.32 V, VDDD 1.08 V
     - at most 0.5 LSB
     - no tt run
     - 0.00202 LSB
     - ff_hot vddd=1.08
     - met
     - extracted core, schematic bias and output
   * - INL from the segment currents, VDDA 1.08 V, VDDD 1.32 V
     - at most 0.8 LSB
     - no tt run
     - 0.0945 LSB
     - ss_cold vddd=1.32
     - met
     - extracted core, schematic bias and output
   * - DNL from the segment currents, VDDA 1.08 V, VDDD 1.32 V
     - at most 0.5 LSB
     - no tt run
     - 0.00224 LSB
     - ss_cold vddd=1.32
     - met
     - extracted core, schematic bias and output

.. end of generated characteristics

The active power is split by supply below, at tt over the full ramp. VDDA and VDDD are the averaged supply currents of the whole-ramp transient. VDDD there carries the latch drivers, the clock tree and the segment line buffers, while the decoder and register run in Icarus and draw nothing. Their own power is taken from OpenSTA on the routed netlist, with the switching activity of the same stimulus from an Icarus run of that netlist and without wire parasitics, and is added to give the figure of the power row.

.. generated power by meas/datasheet.py through make datasheet, from the sign-off run of commit d728e16 (build/signoff/felspar_ramp); do not edit

.. list-table::
   :header-rows: 1
   :widths: 12 40 32 16

   * - supply
     - load
     - from
     - power at tt (mW)
   * - VDDA
     - bias, array, buffer and output stage
     - ngspice transient
     - 0.841
   * - VDDD
     - latch drivers, clock tree and the logic's line buffers
     - ngspice transient
     - 0.00569
   * - VDDD
     - decoder and register
     - OpenSTA, routed netlist with the ramp's activity
     - 0.0288
   * - both
     - total
     -
     - 0.876

.. end of generated power

The whole-ramp rows come from the complete circuit with the logic running in Icarus through ngspice's d_cosim. Each code is read 1 ns before the falling clock edge that ends it, and INL and DNL use the endpoint fit. The ramp starts 400 ns after PD falls, so any wake-up tail that outlasts that time shows in the first codes.

The ramp bench runs at every corner. The table below gives its INL, DNL and active power there, with the pedestal (OUT at code 0) and the full scale (OUT at code 255 less OUT at code 0). Each figure is read from the corner's own ramp record and post-processing log, and the specification holds the INL and power to their limits at tt only.

.. generated ramp by meas/datasheet.py through make datasheet, from the sign-off run of commit d728e16 (build/signoff/felspar_ramp); do not edit

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 18 20 20

   * - corner
     - INL (LSB)
     - DNL (LSB)
     - active power (mW)
     - OUT at code 0 (mV)
     - code 255 less code 0 (mV)
   * - tt
     - 0.071
     - 0.064
     - 0.876
     - 119.3
     - 496.2
   * - ss_hot
     - 0.334
     - 0.101
     - 0.765
     - 113.8
     - 544.5
   * - ss_cold
     - 0.432
     - 0.133
     - 0.755
     - 122.3
     - 533.4
   * - ff_hot
     - 0.060
     - 0.045
     - 0.996
     - 112.7
     - 457.1

.. end of generated ramp

.. figure:: ramp.png
   :width: 800

   Whole ramp at OUT with its INL and DNL at tt and at the corner with the worst whole-ramp DNL, from |run|, plotted by ``make datasheet``. At ss_cold the first codes carry the wake-up's tail, about 0.4 LSB high 300 to 500 ns after PD falls in the wake-up figure below, which the endpoint fit spreads over the ramp.

Linearity through the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The real-number model (model/felspar_ramp_model.sv) builds the whole ramp from the nineteen segment currents and the output path's transfer of one mismatch sample. Fed with the segments bench's results of every sample of |run|, it gives the INL and DNL of the whole ramp through the model at each corner, beside the segments bench's own figures for the same samples; the sample that gives each worst figure is in brackets, and the last column is the largest difference of the two INL figures over the samples. model/linearity.py writes the table through ``make datasheet``; ``make model-linearity`` does the same with segments runs of its own, outside CI. The model row holds the model to whole transistor ramps at tt only, in three samples, so the other corners rest on the model's equations and not on a comparison there.

.. generated model_linearity by meas/datasheet.py through make datasheet, from the sign-off run of commit d728e16 (build/signoff/felspar_ramp); do not edit

::

    # written by model/linearity.py from the segments runs of the .ci/run on a clean clone run of commit 8ae8fba
    # worst of the samples in LSB, with the sample that gives it; segments
    # figures are the bench's own, through the polynomial path
    corner   samples  model INL   model DNL   segments INL  segments DNL  INL difference
    ff_hot   30       0.536 (29)  0.174 (25)  0.564 (29)    0.174 (25)    0.030
    ss_cold  30       0.591 (15)  0.214 (25)  0.623 (15)    0.214 (25)    0.035
    ss_hot   30       0.467 (15)  0.172 (25)  0.490 (15)    0.172 (25)    0.029
    tt       30       0.498 (15)  0.194 (25)  0.525 (15)    0.194 (25)    0.030

.. end of generated model_linearity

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

Supply rejection
~~~~~~~~~~~~~~~~

benches/supply_rejection.sp holds the switch gates at codes 0, 128 and 255 through kit cells from VDDD, as the noise bench does, and applies a 1 V ac signal first to VDDA and then to VDDD, with the reference current fed from its own supply. The table gives the rejection from each supply to OUT, the negative of the small-signal gain in dB, at 1 kHz, 1 MHz and 10 MHz, with the operating level of OUT at each code. VDDD reaches OUT through the high level of the switch gates and through the power-down level shifter in ramp_bias. ``make supply-rejection`` runs the bench at the four corners, outside CI.

.. generated supply_rejection by meas/datasheet.py through make datasheet, from the make supply-rejection run (build/supply-rejection); do not edit

.. list-table::
   :header-rows: 1
   :widths: 12 8 10 10 10 10 10 10 10

   * - corner
     - code
     - OUT (V)
     - VDDA 1 kHz
     - VDDA 1 MHz
     - VDDA 10 MHz
     - VDDD 1 kHz
     - VDDD 1 MHz
     - VDDD 10 MHz
   * - tt
     - 0
     - 0.119
     - 26.9
     - 25.4
     - 14.1
     - 123.3
     - 63.7
     - 44.0
   * - tt
     - 128
     - 0.368
     - 25.2
     - 21.8
     - 9.0
     - 121.4
     - 61.6
     - 41.8
   * - tt
     - 255
     - 0.616
     - 23.8
     - 19.4
     - 6.7
     - 119.9
     - 58.4
     - 38.6
   * - ss_hot
     - 0
     - 0.113
     - 24.3
     - 23.1
     - 13.0
     - 122.7
     - 62.8
     - 43.2
   * - ss_hot
     - 128
     - 0.387
     - 22.0
     - 19.4
     - 7.9
     - 121.0
     - 61.1
     - 41.3
   * - ss_hot
     - 255
     - 0.658
     - 20.2
     - 16.9
     - 5.5
     - 119.6
     - 58.0
     - 38.2
   * - ss_cold
     - 0
     - 0.121
     - 20.6
     - 20.0
     - 12.5
     - 122.8
     - 62.8
     - 43.1
   * - ss_cold
     - 128
     - 0.390
     - 18.9
     - 17.2
     - 7.6
     - 121.4
     - 61.4
     - 41.6
   * - ss_cold
     - 255
     - 0.656
     - 17.5
     - 15.2
     - 5.3
     - 119.5
     - 58.3
     - 38.6
   * - ff_hot
     - 0
     - 0.113
     - 32.4
     - 29.1
     - 15.4
     - 116.9
     - 64.6
     - 44.9
   * - ff_hot
     - 128
     - 0.342
     - 30.2
     - 24.6
     - 10.2
     - 116.6
     - 61.5
     - 41.7
   * - ff_hot
     - 255
     - 0.570
     - 28.3
     - 21.9
     - 7.9
     - 118.3
     - 59.0
     - 38.2

.. end of generated supply_rejection

IREF compliance
~~~~~~~~~~~~~~~

The reference current flows into a diode-connected device at IREF, whose level the wake_gap bench prints at every corner. A current source that feeds IREF must keep its output at that level. The last column is the headroom that a source fed from VDDA would have.

.. generated iref by make datasheet

.. end of generated iref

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

.. generated layout by meas/datasheet.py through make datasheet, from the sign-off run of commit d728e16 (build/signoff/ramp_core); do not edit

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - check
     - result
   * - drawn area
     - 45,250 um2
   * - DRC with the kit's KLayout deck
     - pass, no violation
   * - LVS against spice/ramp_core.sp
     - pass, 89 devices and 52 ports match
   * - wiring capacitance in the extraction
     - 7,316 fF
   * - verdict of the core's sign-off
     - PASS

.. end of generated layout

.. figure:: ../layout/ramp_core.png
   :width: 600

   ramp_core as drawn, plotted by ``make layout-plot`` and committed at 292bdbb.

Logic
-----

ramp_logic (rtl/ramp_logic.sv) contains the decoder and the 19-bit retiming register with an asynchronous active-low reset. The four MSBs give the fifteen thermometer lines seg0 to seg14, where line k is high when CODE[7:4] exceeds k. The four LSBs pass straight to seg15 to seg18, the binary cells of 1, 2, 4 and 8 units. Each line leaves the logic through a kit sg13g2_buf_2, and a two-level tree of sg13g2_buf_2 clocks the drivers, ten on one branch and nine on the other. The logic goes through the kit's stock OpenROAD flow and is timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate.

Routed area, slacks and violations of the flow bench in |run|:

.. generated logic by meas/datasheet.py through make datasheet, from the sign-off run of commit d728e16 (build/signoff/felspar_ramp); do not edit

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - routed cell area
     - 1,404 um2
   * - routed block area
     - 10,585 um2 (103 um square)
   * - worst setup slack, slow corner
     - 24.1 ns
   * - worst hold slack, fast corner
     - 0.272 ns
   * - router and antenna violations
     - 0

.. end of generated logic
