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

    // progress of long runs, a line each time the four msbs change
    logic [3:0] reported = 4'd0;
    initial $timeformat(-9, 0, " ns", 0);
    always @(posedge in[8]) begin
        if (in[9] && in[7:4] != reported) begin
            reported <= in[7:4];
            $display("ramp_logic: code %0d taken at %0t", in[7:0], $realtime);
        end
    end

endmodule
