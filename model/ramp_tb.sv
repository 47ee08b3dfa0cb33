`timescale 1ns / 1ps

module ramp_tb;

    localparam real PERIOD_NS = 50.0;
    localparam real RELEASE_NS = 100.0;
    localparam real FIRST_CODE_NS = 450.0;
    localparam real READ_BEFORE_NS = 1.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b1;
    logic [7:0] code = 8'd0;
    real out, sum;

    felspar_ramp_model dut (.*);

    // 20 MHz, falling edges on multiples of 50 ns
    initial begin
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    initial begin
        #(RELEASE_NS);
        pd = 1'b0;
        rst_n = 1'b1;
    end

    // code k from 450 ns + 50 ns k, so it reaches the switches at 500 ns + 50 ns k
    initial begin
        #(FIRST_CODE_NS);
        for (int k = 1; k < 256; k++) begin
            #(PERIOD_NS);
            code = 8'(k);
        end
    end

    // code k is read 1 ns before the falling edge that ends it, as the transistor ramp is
    initial begin
        string file;
        int handle;

        if (!$value$plusargs("out=%s", file))
            $fatal(1, "ramp_tb: no +out=FILE");
        handle = $fopen(file, "w");
        if (handle == 0)
            $fatal(1, "ramp_tb: cannot write %s", file);

        #(FIRST_CODE_NS + 2 * PERIOD_NS - READ_BEFORE_NS);
        for (int k = 0; k < 256; k++) begin
            if (out != out)
                $fatal(1, "ramp_tb: output unknown at code %0d", k);
            $fdisplay(handle, "%0d %.9e", k, out);
            #(PERIOD_NS);
        end
        $fclose(handle);
        $finish;
    end

endmodule
