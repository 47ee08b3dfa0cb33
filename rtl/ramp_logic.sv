`timescale 1ns / 1ps

module ramp_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [18:0] seg
);

    logic [18:0] decoded;

    // thermometer from the four msbs
    for (genvar i = 0; i < 15; i++) begin : thermometer
        assign decoded[i] = (code[7:4] > 4'(i));
    end

    // binary from the four lsbs
    assign decoded[18:15] = code[3:0];

    // retiming register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            seg <= '0;
        else
            seg <= decoded;
    end

endmodule
