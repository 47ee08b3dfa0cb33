buffer: input impedance of the summing node at 10 MHz, codes 0, 128 and 255
.include $ROOT/benches/buffer.inc
