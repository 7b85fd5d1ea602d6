// ALKIR sequencer testbench

`timescale 1ps / 1ps

module alkir_sequencer_tb;

    localparam int PERIOD  = 12500;
    localparam int QUARTER = PERIOD / 4;
    localparam int SUPERFRAMES = 4;

    logic        clk, rst_n, cal, dec;
    logic [23:0] samp, park;
    logic [1:0]  park_s;
    logic [6:0]  up, dn;
    logic [5:0]  share, track, conn;
    logic        split, cmprst, cmp_en, calh;
    logic [6:0]  dout;
    logic        dvalid;
    logic [4:0]  trim, trim_reg;

    alkir_sequencer dut (.*);

    // Expected outputs
    logic [23:0] want_samp, want_park;
    logic [1:0]  want_park_s;
    logic [6:0]  want_up, want_dn;
    logic [5:0]  want_share, want_track, want_conn;
    logic        want_split, want_cmprst, want_cmp_en;
    logic [6:0]  want_dout;
    logic        want_dvalid;
    logic        want_calh;
    logic [4:0]  want_trim_reg;

    int passed = 0;
    int failed = 0;
    int reported = 0;
    string where = "reset";

    // Held inputs in hundredths of an LSB, one per conversion
    int held[8] = '{4797, -3330, 6399, -6400, 4797, 0, -1, 1234};

    int conversion = 0;
    int start = -1;
    int valid_count = 0;

    // Frames that calibrate, by frame since the release of reset. CAL is
    // changed in mid-frame, five cycles in, for the frame after.
    bit cal_plan[$];
    int calibrations = 0;
    int cal_moves = 0;
    logic [6:0] cal_decisions;
    logic [7:1] calh_at_decision;
    int samples_seen[64];
    int trim_changes = 0;
    int trim_behind = 0;
    string dvalid_trace = "";

    // Decisions fed to the calibration frames
    logic [6:0] cal_pattern[6] = '{7'b1011001, 7'b0100110, 7'b1110001,
                                   7'b0001111, 7'b1000000, 7'b0111110};
    logic [6:0] code;
    logic [6:0] moved_before;
    int order_failures = 0;

    // Tables of the interface, by tap net and by subbank
    function automatic bit samples_in(int net, int cycle);
        if (net < 8)
            return cycle == net;
        if (net < 16)
            return cycle == 15 + (net - 7);
        return cycle == (net - 7) - 1 || cycle == 15 + (net - 7);
    endfunction

    function automatic bit fourth_tap(int subbank, int cycle);
        case (subbank)
            0: return cycle == 3;
            1: return cycle == 7;
            2: return cycle == 19;
            3: return cycle == 23;
            4: return cycle == 11 || cycle == 27;
            default: return cycle == 15 || cycle == 31;
        endcase
    endfunction

    function automatic int floor_lsb(int hundredths);
        if (hundredths >= 0)
            return hundredths / 100;
        return -((-hundredths + 99) / 100);
    endfunction

    function automatic int ideal_code(int hundredths);
        int code_value;
        code_value = floor_lsb(hundredths) + 64;
        if (code_value < 0)
            return 0;
        if (code_value > 127)
            return 127;
        return code_value;
    endfunction

    // DAC position from the moved groups, in LSB
    function automatic int dac_lsb(logic [6:0] up_now, logic [6:0] dn_now);
        int weight[7] = '{32, 32, 16, 8, 4, 2, 1};
        int total = 0;
        for (int g = 0; g < 7; g++)
            total += weight[g] * (int'(up_now[g]) - int'(dn_now[g]));
        return total;
    endfunction

    // Count X and Z bits one at a time, because $isunknown misreads wide vectors here
    function automatic int unknown_bits(logic [98:0] bus);
        int count = 0;
        for (int i = 0; i < 99; i++)
            if (bus[i] !== 1'b0 && bus[i] !== 1'b1)
                count++;
        return count;
    endfunction

    function automatic bit calibrates(int frame);
        return frame >= 0 && frame < cal_plan.size() && cal_plan[frame];
    endfunction

    task automatic expect_reset();
        want_samp   = '0;
        want_park   = '1;
        want_park_s = '1;
        want_up     = '0;
        want_dn     = '0;
        want_share  = '1;
        want_track  = '1;
        want_conn   = '0;
        want_split  = 1'b1;
        want_cmprst = 1'b1;
        want_cmp_en = 1'b0;
        want_dout   = '0;
        want_dvalid = 1'b0;
        want_calh   = 1'b0;
        want_trim_reg = '0;
        conversion  = 0;
        start       = -1;
        valid_count = 0;
    endtask

    task automatic check(string name, logic [31:0] got, logic [31:0] want);
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            if (reported < 40) begin
                $display("FAIL %s %s: got %h, expected %h", where, name, got, want);
                reported++;
            end
        end
    endtask

    task automatic check_all();
        check("samp", samp, want_samp);
        check("park", park, want_park);
        check("park_s", park_s, want_park_s);
        check("up", up, want_up);
        check("dn", dn, want_dn);
        check("share", share, want_share);
        check("track", track, want_track);
        check("conn", conn, want_conn);
        check("split", split, want_split);
        check("cmprst", cmprst, want_cmprst);
        check("cmp_en", cmp_en, want_cmp_en);
        check("calh", calh, want_calh);
        check("trim_reg", trim_reg, want_trim_reg);
        check("dout", dout, want_dout);
        check("dvalid", dvalid, want_dvalid);
        check("known", unknown_bits({samp, park, park_s, up, dn, share, track, conn, split,
                                     cmprst, cmp_en, calh, dout, dvalid, trim_reg}), 0);
    endtask

    // Rising edge of cycle n after reset release
    task automatic rising_edge(int n);
        int cycle = n % 32;
        clk = 1'b1;

        if (n == 0)
            want_share = '0;
        if (n % 16 == 0)
            want_trim_reg = trim;
        for (int net = 0; net < 24; net++) begin
            if (samples_in(net, cycle) && !calibrates(n / 16)) begin
                want_samp[net] = 1'b1;
                want_park[net] = 1'b0;
                if (net == 23)
                    want_park_s = 2'b00;
            end
        end
        for (int subbank = 0; subbank < 6; subbank++) begin
            if (fourth_tap(subbank, (cycle + 31) % 32) && (n > 0))
                want_track[subbank] = 1'b0;
        end
    endtask

    // Falling edge of cycle n, with the group that each decision moves
    task automatic falling_edge(int n);
        int cycle = n % 32;
        int step;
        int msb;
        clk = 1'b0;

        want_samp = '0;
        for (int subbank = 0; subbank < 6; subbank++)
            want_share[subbank] = fourth_tap(subbank, cycle) && !calibrates(n / 16);

        if (cycle == 16 || (cycle == 0 && n >= 32))
            start = n;
        if (start < 0)
            return;

        step = n - start;
        msb  = (start % 32 == 16) ? 0 : 1;
        if (calibrates(start / 16 - 1)) begin
            calibration_edge(step, msb);
            return;
        end
        if (step == 0) begin
            open_window(msb);
            for (int j = 0; j < 8; j++) begin
                want_park[8 * msb + j] = 1'b1;
                want_park[16 + j]      = 1'b1;
            end
            want_park_s = 2'b11;
        end else if (step <= 6) begin
            code[7 - step] = dec;
            case (step)
                1: for (int j = 0; j < 8; j++) want_park[8 * msb + j] = 1'b0;
                2: want_park[19:16] = '0;
                3: want_park[21:20] = '0;
                4: want_park[22] = 1'b0;
                5: want_park_s[1] = 1'b0;
                6: want_park_s[0] = 1'b0;
            endcase
            want_up[step == 1 ? msb : step] = dec;
            want_dn[step == 1 ? msb : step] = !dec;
        end else if (step == 7) begin
            code[0]     = dec;
            want_dout   = code;
            want_dvalid = valid_count >= 4;
            valid_count++;
            want_up     = '0;
            want_dn     = '0;
            for (int j = 0; j < 8; j++) begin
                want_park[8 * msb + j] = 1'b1;
                want_park[16 + j]      = 1'b1;
            end
            want_park_s = 2'b11;
            close_window(msb);
        end
    endtask

    // Falling edge of a calibration conversion: the bus runs as in a
    // conversion, but no group moves and CALH rises after decision 4
    task automatic calibration_edge(int step, int msb);
        if (step == 0) begin
            open_window(msb);
        end else if (step <= 6) begin
            code[7 - step] = dec;
            if (step == 4)
                want_calh = 1'b1;
        end else if (step == 7) begin
            code[0]     = dec;
            want_dout   = code;
            want_dvalid = 1'b0;
            valid_count = 0;
            want_calh   = 1'b0;
            close_window(msb);
        end
    endtask

    // Join the converting tops to CMP and release the comparator
    task automatic open_window(int msb);
        want_cmprst = 1'b0;
        want_cmp_en = 1'b1;
        want_split  = 1'b0;
        want_conn   = (msb == 0) ? 6'b110011 : 6'b111100;
        conversion++;
    endtask

    // Part the tops, track VCM again and reset the comparator
    task automatic close_window(int msb);
        want_conn   = '0;
        want_track  = want_track | ((msb == 0) ? 6'b110011 : 6'b111100);
        want_split  = 1'b1;
        want_cmprst = 1'b1;
        want_cmp_en = 1'b0;
        start = -1;
    endtask

    // Ideal comparator: dec is 1 while the held input is at or above the DAC
    task automatic comparator(int n);
        int step = (start < 0) ? 0 : n - start;
        if (step >= 1 && step <= 7 && calibrates(start / 16 - 1)) begin
            dec = cal_pattern[calibrations % 6][7 - step];
            calh_at_decision[step] = calh;
            if ((up | dn) != 0)
                cal_moves++;
        end else if (step >= 1 && step <= 7)
            dec = (held[(conversion - 1) % 8] >= 100 * dac_lsb(up, dn));
        else
            dec = ((n * 7) % 5) < 2;
    endtask

    // Moves of group k must follow decision k exactly
    task automatic check_group_order(int n);
        int step = (start < 0) ? 0 : n - start;
        logic [6:0] moved_now;
        logic [6:0] expected;
        if (step < 1 || step > 6 || calibrates(start / 16 - 1))
            return;
        if (step == 1)
            order_failures = 0;
        moved_now = up | dn;
        expected  = 7'b1 << ((step == 1) ? ((start % 32 == 16) ? 0 : 1) : step);
        if ((moved_now & ~moved_before) !== expected)
            order_failures++;
        check("group order", moved_now & ~moved_before, expected);
    endtask

    // Check every output a quarter period after each edge
    task automatic run_cycles(int first, int cycles);
        for (int n = first; n < first + cycles; n++) begin
            rising_edge(n);
            #(QUARTER);
            $sformat(where, "cycle %0d.%0d high", n / 32, n % 32);
            check_all();
            if (n / 16 < 64)
                samples_seen[n / 16] += $countones(samp);
            if (trim_reg !== trim)
                trim_behind++;
            comparator(n);
            if (n % 16 == 5 && cal_plan.size() > 0)
                cal = calibrates(n / 16 + 1);
            if (n % 7 == 3) begin
                trim = (trim * 5 + 3) % 32;
                trim_changes++;
            end
            moved_before = up | dn;
            #(QUARTER);
            falling_edge(n);
            #(QUARTER);
            $sformat(where, "cycle %0d.%0d low", n / 32, n % 32);
            check_all();
            check_group_order(n);
            if ((n % 32 == 23 || (n % 32 == 7 && n >= 32)) && calibrates(n / 16 - 1)) begin
                cal_decisions = cal_pattern[calibrations % 6];
                check("calibration dout", dout, cal_decisions);
                check("calibration dvalid", dvalid, 1'b0);
                check("calibration calh", calh_at_decision, 7'b1110000);
                check("calibration moves", cal_moves, 0);
                $display({"calibration of frame %0d: decisions %b, dout %b, dvalid %0d, ",
                          "calh at decisions 7 to 1 %b, %0d group moves"},
                         n / 16 - 1, cal_decisions, dout, dvalid, calh_at_decision, cal_moves);
                calibrations++;
                cal_moves = 0;
                dvalid_trace = {dvalid_trace, $sformatf(" %0d", dvalid)};
            end else if (n % 32 == 23 || (n % 32 == 7 && n >= 32)) begin
                check("code", dout, ideal_code(held[(conversion - 1) % 8]));
                $display("conversion %0d: held %0d/100 LSB, code %0d, dvalid %0d",
                         conversion, held[(conversion - 1) % 8], dout, dvalid);
                dvalid_trace = {dvalid_trace, $sformatf(" %0d", dvalid)};
                if (held[(conversion - 1) % 8] == 4797) begin
                    check("R6 code", dout, 111);
                    check("R6 group order", order_failures, 0);
                    $display("R6 conversion %0d: code %0d, %0d groups out of order",
                             conversion, dout, order_failures);
                end
            end
            #(QUARTER);
        end
    endtask

    // Hold reset, release it in a low half, then wait out the synchroniser
    task automatic reset_and_release(int cycles_in_reset);
        expect_reset();
        for (int n = 0; n < cycles_in_reset + 2; n++) begin
            where = (n < cycles_in_reset) ? "in reset" : "synchronising reset";
            clk = 1'b1;
            #(QUARTER);
            check_all();
            #(QUARTER);
            clk = 1'b0;
            #(QUARTER);
            check_all();
            if (n == cycles_in_reset - 1)
                rst_n = 1'b1;
            #(QUARTER);
        end
    endtask

    initial begin
        clk = 1'b0;
        cal = 1'b0;
        trim = 5'd16;
        dec = 1'b0;
        rst_n = 1'b0;

        $display("reset and %0d superframes", SUPERFRAMES);
        reset_and_release(3);
        run_cycles(0, 32 * SUPERFRAMES);

        $display("asynchronous reset in a conversion");
        run_cycles(32 * SUPERFRAMES, 19);
        #(QUARTER);
        rst_n = 1'b0;
        #(10);
        expect_reset();
        where = "asynchronous reset";
        check_all();
        #(3 * QUARTER - 10);
        reset_and_release(2);
        run_cycles(0, 40);

        // Calibrate frames 0 to 2 from reset, then raise and lower CAL in mid-frame
        $display("calibration frames from reset and CAL changed in mid-frame");
        #(QUARTER);
        rst_n = 1'b0;
        #(10);
        expect_reset();
        cal_plan = '{1, 1, 1, 0, 0, 0, 0, 0, 1, 0, 0, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0};
        cal = calibrates(0);
        dvalid_trace = "";
        trim_changes = 0;
        trim_behind = 0;
        for (int frame = 0; frame < 64; frame++)
            samples_seen[frame] = 0;
        #(3 * QUARTER - 10);
        reset_and_release(2);
        run_cycles(0, 320);
        $display("dvalid by conversion:%s", dvalid_trace);
        check("dvalid sequence", dvalid_trace == " 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 1 1", 1);
        for (int frame = 6; frame <= 12; frame++)
            $display("frame %0d: CAL plan %0d, %0d samples", frame, calibrates(frame),
                     samples_seen[frame]);
        check("samples of frame 7, CAL raised in it", samples_seen[7], 16);
        check("samples of frame 8, calibrating", samples_seen[8], 0);
        check("samples of frame 9, CAL lowered in frame 8", samples_seen[9], 16);
        $display("%0d TRIM changes, %0d checks with trim_reg behind TRIM", trim_changes,
                 trim_behind);
        check("trim_reg lags TRIM", trim_behind > 0, 1);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule
