`timescale 1ns / 1ps

// ngspice d_cosim maps the first node of its input list to the msb of
// the first port, so in[9] is rst_n and out[18] is seg[18].
module ramp_logic_cosim (
    input  logic [9:0]  in,
    output logic [18:0] out
);

    ramp_logic logic_core (
        .clk   (in[8]),
        .rst_n (in[9]),
        .code  (in[7:0]),
        .seg   (out)
    );

endmodule
