`timescale 1ns / 1ps

module ramp_logic_activity_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  code = 8'd0;
    logic [18:0] seg;
    string       vcd;

    ramp_logic dut (.clk(clk), .rst_n(rst_n), .code(code), .seg(seg));

    // the stimulus of benches/ramp.sp: rising edges at 25 ns + 50 ns k,
    // reset released at 100 ns, code k from 450 ns + 50 ns k
    always #25 clk = ~clk;

    initial #100 rst_n = 1'b1;

    initial begin
        #500;
        forever begin
            code = code + 8'd1;
            #50;
        end
    end

    // the dump spans the bench's averaging window alone, 500 ns to 13.3 us,
    // because opensta averages over the first to the last time in the file.
    // it reaches the cells' ports, since read_vcd matches pins and not nets
    initial begin
        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "ramp_logic_activity_tb: no +vcd=FILE");
        $dumpfile(vcd);
        #500 $dumpvars(2, dut);

        // the last time stamp closes the window
        #12800 $dumpall;
        $finish;
    end

endmodule
