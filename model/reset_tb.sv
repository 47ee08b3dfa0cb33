`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 50.0;
    localparam real SAMPLE_NS = 0.5;
    localparam real SETTLE_NS = 1.0;
    localparam int REPORTED = 20;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic [7:0] code = 'x;
    logic [18:0] seg;

    ramp_logic dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .seg   (seg)
    );

    int unknowns = 0;
    int samples = 0;
    int seed = 7;
    bit watching = 1'b0;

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

    // every output bit that is x or z counts, at every sample from reset onwards
    initial
        forever begin
            #(SAMPLE_NS);
            if (watching) begin
                samples++;
                for (int k = 0; k < 19; k++)
                    if (seg[k] !== 1'b0 && seg[k] !== 1'b1) begin
                        unknowns++;
                        if (unknowns <= REPORTED)
                            $display("reset_tb: %t: seg[%0d] is %b", $realtime, k, seg[k]);
                    end
            end
        end

    // codes change every quarter period, unknown or random while reset is held
    task automatic codes_for(real duration_ns, bit with_unknowns);
        repeat (int'(duration_ns / (PERIOD_NS / 4))) begin
            if (with_unknowns && ($random(seed) & 1) != 0)
                code = 'x;
            else
                code = 8'($random(seed));
            #(PERIOD_NS / 4);
        end
    endtask

    initial begin
        // power-up: reset and codes unknown, then reset high with unknown codes
        repeat (3) @(negedge clk);
        #7.3;
        rst_n = 1'b1;

        // reset asserted while the clock is high
        repeat (2) @(posedge clk);
        #10.2;
        rst_n = 1'b0;
        #(SETTLE_NS);
        watching = 1'b1;
        codes_for(10 * PERIOD_NS, 1'b1);

        // released while the clock is low, known codes from a period before
        @(negedge clk);
        codes_for(PERIOD_NS, 1'b0);
        #12.4;
        rst_n = 1'b1;
        codes_for(20 * PERIOD_NS, 1'b0);

        // asserted again while the clock is low, with unknown codes
        @(negedge clk);
        #3.1;
        rst_n = 1'b0;
        codes_for(6 * PERIOD_NS, 1'b1);
        codes_for(PERIOD_NS, 1'b0);
        rst_n = 1'b1;
        codes_for(20 * PERIOD_NS, 1'b0);

        if (samples == 0) begin
            unknowns++;
            $display("reset_tb: no output was sampled");
        end
        if (unknowns > REPORTED)
            $display("reset_tb: %0d more unknown bits not listed", unknowns - REPORTED);
        $display("reset_tb: %0d samples of %0d outputs", samples, 19);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
