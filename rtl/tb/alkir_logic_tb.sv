// ALKIR logic bench

`timescale 1ns / 1ps

module alkir_logic_tb;

    localparam int CYCLE_LIMIT = 6000;
    localparam int FRAME_LIMIT = CYCLE_LIMIT / 16 + 1;
    localparam int REPORT_LIMIT = 20;
    localparam real EDGE_BAND = 0.02;
    localparam int NOISE_SEED = 7919;
    localparam int VOTE_LEAD = 3;
    localparam int VOTE_FRAMES = 8;

    `include "alkir_converter.svh"

    // Clock cycles of the whole bench, which +cycle_limit may only lower
    int cycle_limit = CYCLE_LIMIT;

    // Timing and scale, set once the parameters are read
    real period = 0.0, half = 0.0, lsb = 0.0;

    // Input of the running case
    real dc_level = 0.0, amplitude = 0.0, frequency = 0.0, tone_start = 0.0;

    // Results by case
    string case_name = "setup";
    int    case_checks = 0, case_failures = 0, total_failures = 0;
    string summary [$];

    // Monitor state of the present run since reset
    int  total_cycles = 0;
    int  released = 0;
    int  cycle = -1;
    int  conversion_count = 0;
    int  normal_run = 0;
    bit  calibrated = 1'b0;
    bit  sampled_now = 1'b0;
    real sample_value = 0.0;
    real x [CYCLE_LIMIT];
    real y [CYCLE_LIMIT + 1];
    bit  frame_cal [FRAME_LIMIT];
    int  frame_samples [FRAME_LIMIT];
    logic [7:1] decision;
    logic [7:1] calh_at;
    logic [6:0] up_before = '0, dn_before = '0;
    logic       calh_before = 1'b0;
    logic [4:0] trim_before = '0;
    logic [4:0] window_trim = '0;
    string      moves = "";

    // Record of each conversion of the present run
    int   code_of [FRAME_LIMIT];
    logic dvalid_of [FRAME_LIMIT];
    bit   cal_of [FRAME_LIMIT];
    int   trim_of [FRAME_LIMIT];

    // Count one check of the running case
    task automatic check(input bit ok, input string what);
        case_checks++;
        if (!ok) begin
            case_failures++;
            if (case_failures <= REPORT_LIMIT)
                $display("FAIL %s, cycle %0d: %s", case_name, cycle, what);
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_checks = 0;
        case_failures = 0;
        $display("case %s", name);
    endtask

    task automatic end_case();
        $display("case %s: %0d checks, %0d failed", case_name, case_checks, case_failures);
        summary.push_back($sformatf("%-20s %7d %7d", case_name, case_checks, case_failures));
        total_failures += case_failures;
        case_name = "between cases";
    endtask

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic int clamp_code(input int value);
        return (value < 0) ? 0 : (value > 127) ? 127 : value;
    endfunction

    function automatic int ideal_code(input real units);
        return clamp_code(int'($floor(units)) + 64);
    endfunction

    // Accept one code, or either code of an edge that y lies within EDGE_BAND of
    function automatic bit code_matches(input int code, input real units);
        real edge_units;
        edge_units = $floor(units + 0.5);
        if (magnitude(units - edge_units) <= EDGE_BAND)
            return code == clamp_code(int'(edge_units) + 63) ||
                   code == clamp_code(int'(edge_units) + 64);
        return code == ideal_code(units);
    endfunction

    // Group that decision k moves: the converting MSB bank, then 16, 8, 4, 2, 1
    function automatic int group_of(input int step, input int conversion);
        if (step == 1)
            return (conversion % 2 == 1) ? 0 : 1;
        return step;
    endfunction

    function automatic string group_name(input int group);
        case (group)
            0: return "MSBa";
            1: return "MSBb";
            2: return "16";
            3: return "8";
            4: return "4";
            5: return "2";
            default: return "1";
        endcase
    endfunction

    function automatic int signed_trim(input int code);
        return (code >= 16) ? code - 16 : -code;
    endfunction

    // Differential input of the running case
    function automatic real input_now(input real now);
        return dc_level + amplitude * $sin(2.0 * 3.14159265358979 * frequency * (now - tone_start) * 1e-9);
    endfunction

    // Follow the input every 50 ps, off the instants of the switch events
    initial begin
        #0.025;
        forever begin
            vinp = model.vcm + 0.5 * input_now($realtime);
            vinn = model.vcm - 0.5 * input_now($realtime);
            #0.05;
        end
    end

    task automatic check_reset_values();
        string wrong;
        wrong = "";
        if (samp !== '0) wrong = {wrong, " samp"};
        if (park !== '1) wrong = {wrong, " park"};
        if (park_s !== 2'b11) wrong = {wrong, " park_s"};
        if (up !== '0) wrong = {wrong, " up"};
        if (dn !== '0) wrong = {wrong, " dn"};
        if (share !== '1) wrong = {wrong, " share"};
        if (track !== '1) wrong = {wrong, " track"};
        if (conn !== '0) wrong = {wrong, " conn"};
        if (split !== 1'b1) wrong = {wrong, " split"};
        if (cmprst !== 1'b1) wrong = {wrong, " cmprst"};
        if (cmp_en !== 1'b0) wrong = {wrong, " cmp_en"};
        if (calh !== 1'b0) wrong = {wrong, " calh"};
        if (dout !== '0) wrong = {wrong, " dout"};
        if (dvalid !== 1'b0) wrong = {wrong, " dvalid"};
        if (trim_reg !== '0) wrong = {wrong, " trim_reg"};
        check(wrong == "", {"outputs at their reset values in reset, wrong:", wrong});
    endtask

    task automatic save_outputs();
        up_before = up;
        dn_before = dn;
        calh_before = calh;
        trim_before = trim_reg;
    endtask

    // Checks a nanosecond after a rising edge
    task automatic after_rise();
        int frame, step, count, unknown;
        if (cycle < 0) begin
            if (!rst_n)
                check_reset_values();
            save_outputs();
            return;
        end
        frame = cycle / 16;
        step = cycle % 16;

        // Count the taps that sample in this cycle, bit by bit to see an X
        count = 0;
        unknown = 0;
        for (int tap = 0; tap < 24; tap++) begin
            count += (samp[tap] === 1'b1);
            unknown += (samp[tap] !== 1'b0 && samp[tap] !== 1'b1);
        end
        check(count <= 1 && unknown == 0, "at most one tap samples in a cycle");
        sampled_now = count > 0;
        if (step == 0) begin
            frame_cal[frame] = cal;
            frame_samples[frame] = 0;
        end
        frame_samples[frame] += count;

        // Load TRIM only at a frame boundary
        if (step == 0)
            check(trim_reg === trim, "trim_reg takes TRIM at the frame boundary");
        else
            check(trim_reg === trim_before, "trim_reg holds inside a frame");

        // Move no group and keep CALH at a rising edge
        check(up === up_before && dn === dn_before, "no group moves at a rising edge");
        check(calh === calh_before, "CALH holds at a rising edge");

        // Take decision k of the conversion of the previous frame
        if (frame >= 1 && step >= 1 && step <= 7) begin
            decision[step] = dec;
            calh_at[step] = calh_before;
            if (step == 1)
                window_trim = trim_reg;
            if (frame_cal[frame - 1])
                check(magnitude(model.cmp_difference(0)) < 1e-4,
                      "comparator input stays at zero in a calibration frame");
        end
        save_outputs();
    endtask

    // Filter the samples of the run: y(n) = (1/48)[x(n-1) + ... + x(n-16)] + (2/3) y(n-4)
    task automatic filter_step(input int n);
        real sum;
        sum = 0.0;
        for (int k = 1; k <= 16; k++)
            if (n - k >= 0)
                sum += x[n - k];
        y[n] = sum / 48.0 + ((n >= 4) ? (2.0 / 3.0) * y[n - 4] : 0.0);
    endtask

    // Checks a nanosecond after a falling edge
    task automatic after_fall();
        int frame, step, conversion, group;
        bit calibrating, expect_calh;
        logic [6:0] moved, new_moves;
        if (cycle < 0) begin
            if (!rst_n)
                check_reset_values();
            save_outputs();
            return;
        end
        frame = cycle / 16;
        step = cycle % 16;
        x[cycle] = sampled_now ? sample_value : 0.0;
        filter_step(cycle + 1);

        conversion = frame;
        calibrating = (frame >= 1) && frame_cal[frame - 1];
        expect_calh = calibrating && step >= 4 && step <= 6;
        check(calh === expect_calh, "CALH high exactly after decisions 4 to 6 of a calibration frame");

        moved = up_before | dn_before;
        new_moves = (up | dn) & ~moved;
        if (frame >= 1 && step >= 1 && step <= 7) begin
            if (step == 1)
                moves = "";
            if (calibrating) begin
                check((up | dn) === '0, "no group moves in a calibration frame");
            end else if (step <= 6) begin
                group = group_of(step, conversion);
                check(new_moves === 7'(1 << group),
                      $sformatf("decision %0d moves group %s alone", step, group_name(group)));
                check(up[group] === decision[step] && dn[group] === !decision[step],
                      $sformatf("group %s moves up exactly when decision %0d is 1",
                                group_name(group), step));
                check((up & moved) === (up_before & moved) && (dn & moved) === (dn_before & moved),
                      "moved groups hold their direction");
                for (int g = 0; g < 7; g++)
                    if (new_moves[g])
                        moves = {moves, " ", group_name(g), up[g] ? "+" : "-"};
            end else begin
                check(new_moves === '0 && (up | dn) === '0, "decision 7 moves no group and the groups return");
            end
            if (step == 7)
                finish_conversion(conversion, calibrating);
        end else begin
            check(new_moves === '0, "no group moves outside decisions 1 to 6");
        end
        save_outputs();
    endtask

    // Check the output register of one conversion
    task automatic finish_conversion(input int conversion, input bit calibrating);
        logic [6:0] decisions;
        logic       expect_dvalid;
        real        units;
        for (int k = 1; k <= 7; k++)
            decisions[7 - k] = decision[k];
        check(dout === decisions, "DOUT carries decisions 1 to 7 on DOUT[6] to DOUT[0]");
        units = y[16 * conversion] / lsb;

        if (calibrating) begin
            normal_run = 0;
            calibrated = 1'b1;
            expect_dvalid = 1'b0;
            check(calh_at === 7'b1110000, "CALH low at decisions 1 to 4 and high at 5 to 7");
            check(frame_samples[conversion - 1] == 0, "a calibration frame samples nothing");
        end else begin
            normal_run++;
            expect_dvalid = normal_run >= 5;
            check(calh_at === '0, "CALH low at every decision of a conversion");
            check(frame_samples[conversion - 1] == 16, "a frame samples 16 taps");
            if (!calibrated || normal_run >= 5)
                check(code_matches(int'(dout), units),
                      $sformatf("conversion %0d: code %0d against the ideal filter's %0d (%.3f LSB)",
                                conversion, dout, ideal_code(units), units));
        end
        check(dvalid === expect_dvalid, $sformatf("DVALID expected %0d at conversion %0d", expect_dvalid, conversion));

        code_of[conversion] = int'(dout);
        dvalid_of[conversion] = dvalid;
        cal_of[conversion] = calibrating;
        trim_of[conversion] = int'(window_trim);
        if (calibrating)
            $display("  conversion %0d: calibration at trim %0d, decisions %b, dvalid %b",
                     conversion, window_trim, dout, dvalid);
        else
            $display("  conversion %0d: code %0d, ideal %0d at %.3f LSB, dvalid %b, moves%s",
                     conversion, dout, ideal_code(units), units, dvalid, moves);
        conversion_count = conversion;
    endtask

    // Clock as the converter benches time it, with the monitor between edges
    initial begin
        wait (period > 0.0);
        #(period + 0.05);
        forever begin
            clk = 1'b1;
            total_cycles++;
            if (total_cycles > cycle_limit)
                $fatal(1, "logic bench: time-out after %0d clock cycles in case %s", cycle_limit, case_name);
            if (!rst_n) begin
                released = 0;
                cycle = -1;
            end else begin
                released++;
                cycle = (released >= 3) ? released - 3 : -1;
                if (cycle >= CYCLE_LIMIT - 1)
                    $fatal(1, "logic bench: run of %0d cycles since reset is too long", cycle);
            end
            #1.0;
            after_rise();
            #(half - 1.0);
            clk = 1'b0;
            #0.1;
            sample_value = vinp - vinn;
            #0.9;
            after_fall();
            #(half - 1.0);
        end
    end

    // Assert reset now, set the input, then release it in a low half
    task automatic restart(input real level, input real peak, input real tone_hz);
        rst_n = 1'b0;
        cycle = -1;
        released = 0;
        conversion_count = 0;
        normal_run = 0;
        calibrated = 1'b0;
        cal = 1'b0;
        trim = 5'd16;
        dc_level = level;
        amplitude = peak;
        frequency = tone_hz;
        tone_start = $realtime;
        y[0] = 0.0;
        for (int c = 0; c < FRAME_LIMIT; c++) begin
            code_of[c] = -1;
            dvalid_of[c] = 1'bx;
            cal_of[c] = 1'b0;
            trim_of[c] = -1;
        end

        // Registers are still unknown before the first clock edge at power-up
        #0.5;
        if (total_cycles > 0)
            check_reset_values();
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(period / 4.0);
        rst_n = 1'b1;
    endtask

    task automatic run_to(input int conversion);
        wait (conversion_count >= conversion);
    endtask

    function automatic string dvalid_sequence(input int first, input int last);
        string text;
        text = "";
        for (int c = first; c <= last; c++)
            text = {text, (c > first) ? " " : "", dvalid_of[c] ? "1" : "0"};
        return text;
    endfunction

    // One calibration frame at a trim code, as a host runs it: set TRIM after
    // the previous DOUT and read the next one
    task automatic host_frame(input int code, output logic [6:0] decisions);
        int target;
        trim = 5'(code);
        target = conversion_count + 1;
        run_to(target);
        check(cal_of[target] && trim_of[target] == code,
              $sformatf("host frame at trim %0d is a calibration frame at that code", code));
        decisions = dout;
    endtask

    // CALH-high vote at a code, repeating the frame until one value leads by three
    task automatic calh_vote(input int code, output int vote);
        logic [6:0] decisions;
        int ones, zeros;
        ones = 0;
        zeros = 0;
        vote = -1;
        for (int f = 0; f < VOTE_FRAMES && vote < 0; f++) begin
            host_frame(code, decisions);
            ones += $countones(decisions[2:0]);
            zeros += 3 - $countones(decisions[2:0]);
            if (ones - zeros >= VOTE_LEAD || zeros - ones >= VOTE_LEAD)
                vote = (ones > zeros) ? 1 : 0;
        end
        check(vote >= 0, $sformatf("CALH-high vote decided at code %0d within %0d frames (%0d to %0d)",
                                   code, VOTE_FRAMES, ones, zeros));
    endtask

    // Sign from decisions 1 to 4 at code 16, then the magnitude bit by bit
    task automatic search_code(output int code);
        logic [6:0] decisions;
        int ones, sign, untrimmed, size, vote;
        host_frame(16, decisions);
        ones = $countones(decisions[6:3]);
        sign = (ones > 2) ? 0 : 1;
        if (ones == 2)
            sign = 0;
        untrimmed = 1 - sign;
        size = 0;
        for (int weight = 8; weight >= 1; weight /= 2) begin
            calh_vote(16 * sign + size + weight - 1, vote);
            if (vote < 0) begin
                code = -1;
                return;
            end
            if (vote == untrimmed)
                size += weight;
        end
        code = 16 * sign + size;
    endtask

    function automatic int nearest_code(input real offset);
        int best;
        best = 16;
        for (int c = 0; c < 32; c++)
            if (magnitude(model.flip_level(5'(c), 1'b0) - model.offset + offset) <
                magnitude(model.flip_level(5'(best), 1'b0) - model.offset + offset))
                best = c;
        return best;
    endfunction

    string parameters;
    real   dc_levels [11] = '{-0.75, -0.6, -0.45, -0.2, -0.01, 0.0, 0.01, 0.2, 0.45, 0.59, 0.75};
    real   part_offsets [6] = '{7.8e-3, -0.2e-3, 20.5e-3, -13.1e-3, -44.0e-3, -11.1e-3};

    initial begin
        if (!$value$plusargs("parameters=%s", parameters))
            $fatal(1, "logic bench: no +parameters");
        if ($value$plusargs("cycle_limit=%d", cycle_limit) && cycle_limit > CYCLE_LIMIT)
            $fatal(1, "logic bench: +cycle_limit above %0d", CYCLE_LIMIT);
        model.load_parameters(parameters);
        lsb = 2.0 * (model.vrefp - model.vrefn) / 128.0;
        half = 0.5e9 / model.fclk;
        period = 2.0 * half;
        $display("logic bench: %s, LSB %.4f mV, clock period %.3f ns", parameters, 1e3 * lsb, period);

        // DC codes across the range, clamped beyond full scale
        begin_case("dc_codes");
        foreach (dc_levels[i]) begin
            $display(" DC %+.3f V", dc_levels[i]);
            restart(dc_levels[i], 0.0, 0.0);
            run_to(5);
            if (dc_levels[i] > 0.6)
                check(code_of[5] == 127, "code clamps at 127 beyond full scale");
            if (dc_levels[i] < -0.6)
                check(code_of[5] == 0, "code clamps at 0 beyond full scale");
        end
        end_case();

        // 10 MHz tone at half scale
        begin_case("tone_10mhz");
        restart(0.0, 0.3, 10e6);
        run_to(8);
        end_case();

        // 1.25 MHz tone at half scale, inside the passband
        begin_case("tone_1m25");
        restart(0.0, 0.3, 1.25e6);
        run_to(8);
        end_case();

        // R6: group order and code at 47.97 LSB
        begin_case("r6_group_order");
        restart(0.45, 0.0, 0.0);
        run_to(8);
        for (int c = 5; c <= 8; c++)
            check(code_of[c] == 111, $sformatf("R6 code 111 at conversion %0d, got %0d", c, code_of[c]));
        end_case();

        // Reset in mid-frame, then a new run from a zero state
        begin_case("reset_mid_frame");
        restart(-0.33, 0.0, 0.0);
        run_to(2);
        repeat (12) @(posedge clk);
        #(period / 4.0);
        $display(" reset asserted after decision 3 of conversion 3, input now +0.2 V");
        check((up | dn) !== '0, "groups have moved when reset is asserted");
        restart(0.2, 0.0, 0.0);
        run_to(6);
        end_case();

        // DVALID after reset
        begin_case("dvalid_after_reset");
        restart(-0.2, 0.0, 0.0);
        run_to(6);
        $display(" DVALID by conversion: %s", dvalid_sequence(1, 6));
        check(dvalid_sequence(1, 6) == "0 0 0 0 1 1", "DVALID low for conversions 1 to 4, high from 5");
        end_case();

        // CAL raised and lowered in mid-frame
        begin_case("cal_mid_frame");
        model.offset = -1e-3;
        restart(0.2, 0.0, 0.0);
        run_to(5);
        $display(" CAL raised in frame 5, part offset -1 mV, trim 16");
        cal = 1'b1;
        run_to(7);
        $display(" CAL lowered in frame 7, trim 17");
        cal = 1'b0;
        trim = 5'd17;
        run_to(13);
        check(!cal_of[6] && cal_of[7] && cal_of[8] && !cal_of[9], "frames 6 and 7 calibrate");
        check(code_of[7] == 7'b0000111, "decisions 5 to 7 follow CALH's half step at trim 16");
        check(code_of[8] == 7'b1111111, "every decision follows the trim at code 17");
        $display(" DVALID by conversion: %s", dvalid_sequence(1, 13));
        check(dvalid_sequence(1, 13) == "0 0 0 0 1 1 0 0 0 0 0 0 1",
              "DVALID low in calibration frames and four conversions after");
        model.offset = 0.0;
        end_case();

        // Noisy trim search through the calibration frames
        begin_case("trim_search");
        restart(0.0, 0.0, 0.0);
        model.noise_seed = NOISE_SEED;
        model.noise_on = 1'b1;
        run_to(1);
        cal = 1'b1;
        run_to(2);
        foreach (part_offsets[i]) begin
            int found, nearest, first;
            model.offset = part_offsets[i];
            first = conversion_count;
            search_code(found);
            nearest = nearest_code(part_offsets[i]);
            if (found >= 0)
                $display(" part %0d: offset %+.2f mV, code %0d in %0d frames, nearest %0d, residual %+.2f mV",
                         i + 1, 1e3 * part_offsets[i], found, conversion_count - first, nearest,
                         1e3 * (model.flip_level(5'(found), 1'b0) - model.offset + part_offsets[i]));
            check(found >= 0 && (signed_trim(found) - signed_trim(nearest) <= 1) &&
                  (signed_trim(nearest) - signed_trim(found) <= 1),
                  $sformatf("part %0d: code %0d within one step of the nearest code %0d", i + 1, found, nearest));
        end
        cal = 1'b0;
        model.noise_on = 1'b0;
        model.offset = 0.0;
        end_case();

        $display("case                  checks  failed");
        foreach (summary[i])
            $display("%s", summary[i]);
        $display("failures = %0d", total_failures);
        $finish;
    end

endmodule
