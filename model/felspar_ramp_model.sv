`timescale 1ns / 1ps

module felspar_ramp_model (
    input  logic       clk, rst_n, pd,
    input  logic [7:0] code,
    output real        out,      // volts at OUT into 1 pF
    output real        sum       // volts at the summing node
);

    localparam int SEGMENTS = 19;
    localparam int MAX_POINTS = 48;
    localparam real STEP_NS = 0.1;

    // parameters, in the units of their names
    real offset_ua;                     // segments: IOUT at code 0
    real seg_ua [SEGMENTS];             // segments: seg0..seg14 unary, seg15..seg18 binary
    int  path_points;                   // output path: points
    real path_iout_ua [MAX_POINTS];     // output path: summed cell current at each point, ascending
    real path_out_v [MAX_POINTS];       // output path: OUT at each point
    real zin_ohm;                       // buffer: summing-node impedance
    real sum_v;                         // output path: summing-node level at code 0
    real tau_ns;                        // ramp: output settling time constant
    real driver_ns;                     // ramp: clk falling edge to the switches
    real wake_ns;                       // ramp: recovery after pd falls

    // typical values
    // tt without mismatch on the extracted core, commit a070e22: the segments
    // bench (signoff sim --samples 0 --at vddd=1.2), v(SUM) at the buffer deck's
    // operating point, and the step and wake figures of signoff sim --corner tt
    // (29.8 ns, 246.6 ns). driver_ns is the step's first 0.5 LSB of movement,
    // tau_ns puts the model's rising step at the same settling time, and
    // wake_ns its wake-up from 0 V to code 128 at the same 1 LSB time.
    task automatic use_typical;
        real iout_points [5] = '{97.4094, 109.9722, 122.53501, 135.09781, 147.464047};
        real out_points [5] = '{0.0908287, 0.216163, 0.341697, 0.467312, 0.591011};

        offset_ua = 97.4094;
        seg_ua = '{3.1407, 3.1407, 3.1407, 3.1407, 3.14071, 3.1407, 3.1407, 3.1407,
                   3.1407, 3.1407, 3.1407, 3.1407, 3.1407, 3.1407, 3.1407,
                   0.196271, 0.392537, 0.785089, 1.57024};
        path_points = 5;
        for (int k = 0; k < MAX_POINTS; k++) begin
            path_iout_ua[k] = k < path_points ? iout_points[k] : 0.0;
            path_out_v[k] = k < path_points ? out_points[k] : 0.0;
        end
        zin_ohm = 10.35;
        sum_v = 0.290;
        tau_ns = 4.56;
        driver_ns = 1.35;
        wake_ns = 46.5;
    endtask

    // parameter file
    // one "name value" pair a line, # starts a comment, every name exactly once
    localparam int FIXED = 7;
    localparam int NAMES = FIXED + SEGMENTS + 2 * MAX_POINTS;

    function automatic string parameter_name(int index);
        string fixed [FIXED] = '{"offset_ua", "path_points", "zin_ohm", "sum_v",
                                 "tau_ns", "driver_ns", "wake_ns"};
        if (index < FIXED)
            return fixed[index];
        index -= FIXED;
        if (index < SEGMENTS)
            return $sformatf("seg%0d_ua", index);
        index -= SEGMENTS;
        if (index < MAX_POINTS)
            return $sformatf("path_iout%0d_ua", index);
        return $sformatf("path_out%0d_v", index - MAX_POINTS);
    endfunction

    function automatic bit is_finite(real value);
        return value == value && value < 1e300 && value > -1e300;
    endfunction

    task automatic read_parameters(string file);
        int handle, number, fields, cut, index;
        string line, name, extra;
        real value;
        real values [NAMES];
        int  counts [NAMES];

        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "felspar_ramp_model: cannot open %s", file);
        for (int k = 0; k < NAMES; k++)
            counts[k] = 0;

        number = 0;
        while ($fgets(line, handle) != 0) begin
            number++;
            cut = line.len();
            for (int k = line.len() - 1; k >= 0; k--)
                if (line[k] == "#")
                    cut = k;
            if (cut == 0)
                line = "";
            else if (cut < line.len())
                line = line.substr(0, cut - 1);

            name = "";
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0 || name == "")
                continue;
            if (fields != 2 || !is_finite(value))
                $fatal(1, "felspar_ramp_model: %s:%0d: cannot read '%s'", file, number, line);

            index = -1;
            for (int k = 0; k < NAMES; k++)
                if (parameter_name(k) == name)
                    index = k;
            if (index < 0)
                $fatal(1, "felspar_ramp_model: %s:%0d: unknown parameter %s", file, number, name);
            if (counts[index] > 0)
                $fatal(1, "felspar_ramp_model: %s:%0d: %s given twice", file, number, name);
            counts[index]++;
            values[index] = value;
        end
        $fclose(handle);

        // fixed entries and cells
        for (int k = 0; k < FIXED + SEGMENTS; k++)
            if (counts[k] == 0)
                $fatal(1, "felspar_ramp_model: %s: missing %s", file, parameter_name(k));
        offset_ua = values[0];
        path_points = int'(values[1]);
        zin_ohm = values[2];
        sum_v = values[3];
        tau_ns = values[4];
        driver_ns = values[5];
        wake_ns = values[6];
        for (int k = 0; k < SEGMENTS; k++)
            seg_ua[k] = values[FIXED + k];

        if (real'(path_points) != values[1] || path_points < 2 || path_points > MAX_POINTS)
            $fatal(1, "felspar_ramp_model: %s: path_points %g is not a whole number from 2 to %0d",
                   file, values[1], MAX_POINTS);
        if (!(tau_ns > 0.0 && wake_ns > 0.0 && driver_ns >= 0.0))
            $fatal(1, "felspar_ramp_model: %s: tau_ns and wake_ns must be positive, driver_ns not negative",
                   file);

        // path points, exactly path_points of each
        for (int k = 0; k < MAX_POINTS; k++) begin
            int iout = FIXED + SEGMENTS + k;
            int level = iout + MAX_POINTS;
            if (k < path_points && (counts[iout] == 0 || counts[level] == 0))
                $fatal(1, "felspar_ramp_model: %s: missing %s or %s", file,
                       parameter_name(iout), parameter_name(level));
            if (k >= path_points && (counts[iout] > 0 || counts[level] > 0))
                $fatal(1, "felspar_ramp_model: %s: point %0d given, but path_points is %0d",
                       file, k, path_points);
            path_iout_ua[k] = counts[iout] > 0 ? values[iout] : 0.0;
            path_out_v[k] = counts[level] > 0 ? values[level] : 0.0;
            if (k > 0 && k < path_points && !(path_iout_ua[k] > path_iout_ua[k - 1]))
                $fatal(1, "felspar_ramp_model: %s: path_iout%0d_ua does not rise above path_iout%0d_ua",
                       file, k, k - 1);
        end
    endtask

    // decoder and register
    logic [18:0] register_lines;

    ramp_logic logic_core (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .seg   (register_lines)
    );

    // latch drivers, transparent while clk is low
    logic [18:0] driver_lines;
    logic [18:0] switch_lines;

    always_latch
        if (!clk)
            driver_lines = register_lines;

    /* verilator lint_off ZERODLY */
    always @(driver_lines)
        switch_lines <= #(driver_ns) driver_lines;
    /* verilator lint_on ZERODLY */

    // array current at IOUT, uA
    function automatic real iout_ua(logic [18:0] lines);
        real total = offset_ua;
        for (int k = 0; k < SEGMENTS; k++)
            if (lines[k])
                total += seg_ua[k];
        return total;
    endfunction

    // output path, piecewise linear and extended beyond its end points
    function automatic real path(real current);
        int k = 1;
        while (k < path_points - 1 && current > path_iout_ua[k])
            k++;
        return path_out_v[k - 1] + (current - path_iout_ua[k - 1])
               * (path_out_v[k] - path_out_v[k - 1]) / (path_iout_ua[k] - path_iout_ua[k - 1]);
    endfunction

    // power-down and wake-up
    // pd low from time 0 counts as a release at time 0
    real released_ns = 0.0;

    always @(negedge pd)
        released_ns = $realtime;

    function automatic real awake();
        if (pd !== 1'b0)
            return 0.0;
        if ($realtime - released_ns > 40.0 * wake_ns)
            return 1.0;
        return 1.0 - $exp(-($realtime - released_ns) / wake_ns);
    endfunction

    // output pole, advanced in fixed steps
    // unknown switch lines give nan at both outputs, so a checker cannot read them
    // as a level; once they are known again the output starts over from 0 V
    real unknown, path_v, array_ua, wake, settled_v, decay;
    logic [18:0] stepped_lines;

    initial begin
        string file;

        use_typical();
        if ($value$plusargs("params=%s", file))
            read_parameters(file);
        decay = $exp(-STEP_NS / tau_ns);
        unknown = $bitstoreal(64'h7ff8_0000_0000_0000);
        stepped_lines = 'x;
        path_v = unknown;
        array_ua = unknown;
        out = 0.0;
        sum = 0.0;

        forever begin
            #(STEP_NS);
            if (switch_lines !== stepped_lines) begin
                stepped_lines = switch_lines;
                path_v = $isunknown(switch_lines) ? unknown : path(iout_ua(switch_lines));
                array_ua = $isunknown(switch_lines) ? unknown : iout_ua(switch_lines) - offset_ua;
                if (out != out)
                    out = 0.0;
            end
            wake = awake();
            settled_v = wake * path_v;
            out = settled_v + (out - settled_v) * decay;
            sum = wake * (sum_v + zin_ohm * 1e-6 * array_ua);
        end
    end

endmodule
