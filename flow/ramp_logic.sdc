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

# The drivers open on the falling edge, so setup counts against it. The 0.5 ns
# cover the line buffer (0.11 ns in sg13g2_stdcell_slow_1p08V_125C.lib) and the
# latch's setup, and the drivers' own clock delay is not credited.
set_output_delay 0.5 -max -clock CLK -clock_fall $outputs

# The drivers close on the rising edge at the end of their own clock buffers,
# after the edge that launches new data from the register. From
# sg13g2_stdcell_fast_1p32V_m40C.lib the two sg13g2_buf_2 stages take 49 ps
# (xclock_root, 9 fF) and 65 ps (xclock_a, ten drivers at 2 fF and wire, 25 fF)
# on a rising edge, 120 ps with the 5 % derate. With 0.1 ns for the latch's
# hold, new data must reach each output at least 0.22 ns after CLK rises. The
# line buffer's delay is left as further margin. The routed logic keeps a
# hold margin of 0.068 ns at the drivers at the fast corner (make flow).
# -add_delay keeps the setup delay above, which OpenSTA would otherwise drop.
set_output_delay -0.22 -min -clock CLK -add_delay $outputs
