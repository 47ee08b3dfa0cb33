core_buffer: summing-node input impedance of the drawn core at 10 MHz, codes 0, 128 and 255
.include $ROOT/spice/ramp_bias.sp
.include $ROOT/spice/ramp_output.sp
.include $ROOT/benches/buffer.inc
