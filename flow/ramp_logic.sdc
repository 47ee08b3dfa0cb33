current_design ramp_logic

# clock, shared with xclock_root outside
create_clock -name CLK -period 50 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_load 0.003 [get_ports clk]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# inputs
# CODE and RST_N change on the falling edge, 25 ns before the rising edge that
# takes them, so the reset release is timed by recovery and removal checks.
set inputs [get_ports {code[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_input_delay 25 -clock CLK $inputs

# outputs to the latch drivers
set outputs [get_ports {seg[*]}]
set_load 0.005 $outputs

# Driver timing from make interface (benches/interface.sp on the schematic):
# clock insertion from CLK to a driver's CLK pin through xclock_root and
# xclock_a, the latch's setup and hold at its own pins, and the sg13g2_buf_2
# line buffer from the seg output to the driver's D pin. The hold is the
# earliest data edge after the driver's CLK rises that moves neither output
# by a tenth of VDDD, bisected to 5 ps. A driver's CLK pin takes 2.3 fF at ff
# and 2.1 fF at ss.
#
#   corner    insertion  hold     line buffer  setup
#   ff_hot    104 ps     -47 ps   40 ps        10 ps
#   ff_cold    97 ps     -46 ps   38 ps         5 ps
#   ss_cold   221 ps    -117 ps   91 ps         8 ps
#   ss_hot    222 ps    -114 ps   90 ps        13 ps

# The drivers open on the falling edge, so setup counts against it: the line
# buffer and the latch's setup at ss, 0.106 ns, and the drivers' own clock
# delay is not credited.
set_output_delay 0.11 -max -clock CLK -clock_fall $outputs

# The drivers close on the rising edge at the end of their own clock buffers,
# after the edge that launches new data from the register. At ff_hot a seg
# output may change 16 ps after CLK rises at the port (104 ps of insertion,
# -47 ps of hold, less 40 ps in the line buffer), the latest of the four
# corners. HOLD_SLACK_MARGIN in flow/config.mk asks the flow for 0.2 ns of
# hold slack beyond this, which also carries the wire load that the schematic
# leaves off the clock and line nets.
# -add_delay keeps the setup delay above, which OpenSTA would otherwise drop.
set_output_delay -0.016 -min -clock CLK -add_delay $outputs
