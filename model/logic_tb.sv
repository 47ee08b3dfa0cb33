`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS = 50.0;
    localparam real READ_BEFORE_NS = 1.0;
    localparam real OUTPUT_CHECKS_FROM_NS = 1000.0;
    localparam real TOLERANCE_LSB = 0.1;
    localparam real TIME_LIMIT_NS = 200000.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b1;
    logic [7:0] code = 8'd0;
    real out, sum;

    felspar_ramp_model dut (.*);

    wire [18:0] seg = dut.logic_core.seg;

    int failures = 0;
    int register_checks = 0;
    int output_checks = 0;
    int applied = 0;

    logic [7:0] bases [4] = '{8'h00, 8'hff, 8'ha5, 8'h5a};

    initial $timeformat(-9, 1, " ns", 0);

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

    // reference decode
    // thermometer lines count up from seg0, binary lines carry code[0..3] on seg15..seg18
    function automatic logic [18:0] decode(logic [7:0] value);
        logic [18:0] lines = '0;
        for (int k = 0; k < 15; k++)
            if (k < int'(value[7:4]))
                lines[k] = 1'b1;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            lines[15 + bit_index] = value[bit_index];
        return lines;
    endfunction

    // reference register and latch drivers, holding the code itself
    logic [7:0] taken_code = 8'd0;
    logic [7:0] landed_code = 8'd0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            taken_code <= 8'd0;
        else
            taken_code <= code;

    always_latch
        if (!clk)
            landed_code = taken_code;

    // expected output from the model's own parameters
    function automatic real expected_iout(logic [7:0] value);
        real current = dut.offset_ua;
        for (int k = 0; k < int'(value[7:4]); k++)
            current += dut.seg_ua[k];
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (value[bit_index])
                current += dut.seg_ua[15 + bit_index];
        return current;
    endfunction

    function automatic real expected_out(logic [7:0] value);
        real current = expected_iout(value);
        int low = 0;
        for (int k = 0; k < dut.path_points - 1; k++)
            if (current >= dut.path_iout_ua[k])
                low = k;
        return dut.path_out_v[low] + (dut.path_out_v[low + 1] - dut.path_out_v[low])
               * (current - dut.path_iout_ua[low]) / (dut.path_iout_ua[low + 1] - dut.path_iout_ua[low]);
    endfunction

    function automatic real lsb_v();
        return (expected_out(8'd255) - expected_out(8'd0)) / 255.0;
    endfunction

    // register checks
    task automatic check_register(string when);
        logic [18:0] expected = decode(taken_code);
        register_checks++;
        if (seg !== expected) begin
            failures++;
            $display("logic_tb: %t: %s: seg %b, expected %b (code %0d)",
                     $realtime, when, seg, expected, taken_code);
        end
    endtask

    always @(negedge clk)
        check_register("falling edge");

    always @(negedge rst_n) begin
        #0.1;
        check_register("reset asserted");
    end

    // output checks at the end of each period
    always @(posedge clk) begin
        real expected, error_lsb;
        #(PERIOD_NS / 2 - READ_BEFORE_NS);
        if ($realtime > OUTPUT_CHECKS_FROM_NS) begin
            expected = expected_out(landed_code);
            error_lsb = (out - expected) / lsb_v();
            output_checks++;
            if (!(error_lsb <= TOLERANCE_LSB && error_lsb >= -TOLERANCE_LSB)) begin
                failures++;
                $display("logic_tb: %t: out %.6f V, expected %.6f V for code %0d (%.3f LSB)",
                         $realtime, out, expected, landed_code, error_lsb);
            end
        end
    end

    // stimulus, one code a period from a falling edge, as the ramp bench applies them
    task automatic apply(logic [7:0] value);
        code = value;
        applied++;
        #(PERIOD_NS);
    endtask

    int seed = 1;

    initial begin
        // awake and out of reset between clock edges
        #110;
        pd = 1'b0;
        rst_n = 1'b1;
        #(OUTPUT_CHECKS_FROM_NS - 110);

        // every code up and down
        for (int value = 0; value < 256; value++)
            apply(8'(value));
        for (int value = 255; value >= 0; value--)
            apply(8'(value));

        // each bit alone, rising and falling from several codes
        for (int index = 0; index < 4; index++) begin
            apply(bases[index]);
            for (int bit_index = 0; bit_index < 8; bit_index++) begin
                apply(bases[index] ^ (8'd1 << bit_index));
                apply(bases[index]);
            end
        end

        // random codes
        repeat (200)
            apply(8'($random(seed)));

        // reset while the clock is high, in the middle of a ramp
        for (int value = 0; value < 100; value++)
            apply(8'(value));
        #35;
        rst_n = 1'b0;
        #(PERIOD_NS);
        rst_n = 1'b1;
        #(PERIOD_NS - 35);
        for (int value = 100; value < 256; value++)
            apply(8'(value));

        // reset while the clock is low, so the open latches pass it at once
        for (int value = 0; value < 160; value++)
            apply(8'(value));
        #5;
        rst_n = 1'b0;
        #(2 * PERIOD_NS + 10);
        rst_n = 1'b1;
        #(PERIOD_NS - 15);
        for (int value = 160; value < 256; value++)
            apply(8'(value));

        if (register_checks < applied || output_checks < applied) begin
            failures++;
            $display("logic_tb: %0d register and %0d output checks for %0d codes applied",
                     register_checks, output_checks, applied);
        end
        $display("logic_tb: %0d codes, %0d register checks, %0d output checks",
                 applied, register_checks, output_checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(TIME_LIMIT_NS);
        $fatal(1, "logic_tb: time limit of %0.0f ns reached", TIME_LIMIT_NS);
    end

endmodule
