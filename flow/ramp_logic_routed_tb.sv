`timescale 1ns / 1ps

module ramp_logic_routed_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  code = 8'd0;
    logic [18:0] seg;
    int          failures = 0;
    int          checks = 0;

    ramp_logic dut (.clk(clk), .rst_n(rst_n), .code(code), .seg(seg));

    // rising edges at 25 ns + 50 ns k, as in the benches
    initial begin
        #25;
        forever begin
            clk = 1'b1;
            #25 clk = 1'b0;
            #25;
        end
    end

    function automatic logic [18:0] expected(input logic [7:0] value);
        for (int i = 0; i < 15; i++)
            expected[i] = (value[7:4] > i);
        expected[18:15] = value[3:0];
    endfunction

    task automatic check(input logic [18:0] want, input string what);
        checks++;
        if (seg !== want) begin
            failures++;
            $display("ramp_logic_routed: %s: seg %b, expected %b", what, seg, want);
        end
    endtask

    // codes change on falling edges and are read back before the next one
    logic [7:0] codes[8] = '{8'd1, 8'd15, 8'd16, 8'd17, 8'd127, 8'd128, 8'd200, 8'd255};

    initial begin
        code = 8'd255;
        #60 check(19'd0, "in reset");

        #40 rst_n = 1'b1;
        foreach (codes[k]) begin
            code = codes[k];
            #49 check(expected(codes[k]), $sformatf("code %0d", codes[k]));
            #1;
        end

        // asynchronous reset between edges
        #10 rst_n = 1'b0;
        #1 check(19'd0, "reset between edges");

        $display("ramp_logic_routed: %0d checks, %0d failed", checks, failures);
        if (failures != 0)
            $fatal(1, "ramp_logic_routed: routed netlist does not match the decoder");
        $finish;
    end

endmodule
