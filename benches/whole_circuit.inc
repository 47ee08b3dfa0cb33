* the whole circuit from its supplies, reference and 20 MHz clock, falling edges on multiples of 50 ns
.include $ROOT/benches/supplies.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/felspar_ramp.sp
.include $ROOT/benches/ramp_logic_cosim.inc
.csparam vdda={vdd}
.csparam vddd={vddd}

vclock clock_source 0 pulse(0 {vddd} 25n 100p 100p 24.9n 50n)
xclock CLK clock_source VDDD 0 sg13g2_buf_2
