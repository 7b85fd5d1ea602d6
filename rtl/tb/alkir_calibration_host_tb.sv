// ALKIR calibration host testbench

`timescale 1ns / 1ps

module alkir_calibration_host_tb;

    localparam real PERIOD = 12.5;
    localparam real STEP_MV = 3.0;
    localparam real NOISE_MV = 0.5;
    localparam int  NOISE_SEED = 4057;
    localparam int  CYCLE_LIMIT = 1200;

    // Comparator behaviour of the running case
    localparam int OFFSET = 0, TIED_SIGN = 1, SPLIT_VOTES = 2;

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, dec = 1'b0;
    logic [23:0] samp, park;
    logic [1:0]  park_s;
    logic [6:0]  up, dn, dout;
    logic [5:0]  share, track, conn, frames;
    logic        split, cmprst, cmp_en, calh, dvalid, cal, done, failed;
    logic [4:0]  trim, trim_reg;

    int  behaviour = OFFSET;
    real offset_mv = 0.0;
    bit  noisy = 1'b0;
    int  seed = NOISE_SEED;
    int  failures = 0, checks = 0;
    int  decision_count = 0;
    real noisy_offsets [6] = '{-10.4, -4.6, 1.4, 7.45, 22.6, 44.9};

    alkir_calibration_host host (.clk, .rst_n, .start, .dout, .dvalid, .cal, .trim, .done, .failed, .frames);

    alkir_sequencer sequencer (.clk, .rst_n, .cal, .dec, .trim, .samp, .park, .park_s, .up, .dn, .share,
                               .track, .conn, .split, .cmprst, .cmp_en, .calh, .dout, .dvalid, .trim_reg);

    always #(PERIOD / 2.0) clk = !clk;

    // Comparator input with the trim applied: sign 0 raises CMP_P, and CALH
    // adds half a step in the direction of the sign bit
    function automatic real level_mv(input logic [4:0] code, input logic half);
        real shift;
        shift = (code[3:0] + 0.5 * half) * STEP_MV;
        return offset_mv + (code[4] ? -shift : shift);
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic int nearest_code();
        int best;
        best = 16;
        for (int code = 0; code < 32; code++)
            if (magnitude(level_mv(5'(code), 1'b0)) < magnitude(level_mv(5'(best), 1'b0)) - 1e-9)
                best = code;
        return best;
    endfunction

    // Decide at every rising edge of a comparator window, DEC 1 for CMP_P below CMP_N
    always @(posedge clk) begin
        real noise;
        if (!cmp_en) begin
            decision_count = 0;
        end else begin
            decision_count++;
            noise = noisy ? NOISE_MV * $dist_normal(seed, 0, 1000) / 1000.0 : 0.0;
            case (behaviour)
                TIED_SIGN:   dec <= calh ? level_mv(trim_reg, 1'b1) < 0.0 : decision_count % 2;
                SPLIT_VOTES: dec <= calh ? (decision_count + frames) % 2 : level_mv(trim_reg, 1'b0) < 0.0;
                default:     dec <= level_mv(trim_reg, calh) + noise < 0.0;
            endcase
        end
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // Reset, let the host search and wait for it to finish
    task automatic search(output int code, output int frame_count, output bit search_failed);
        int cycles;
        rst_n = 1'b0;
        start = 1'b1;
        repeat (3) @(posedge clk);
        #(PERIOD * 0.75);
        rst_n = 1'b1;
        cycles = 0;
        while (!done && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        check(done, $sformatf("host done within %0d cycles at %+.2f mV", CYCLE_LIMIT, offset_mv));
        #1;
        code = int'(trim_reg);
        frame_count = int'(frames);
        search_failed = failed;
    endtask

    // Finish the calibration frame in progress, then count conversions until DVALID rises
    task automatic check_release();
        int conversions;
        check(!cal, "CAL released at the end of the search");
        @(negedge cmp_en);
        #1;
        check(!dvalid, "the frame in progress at the end still calibrates");
        conversions = 0;
        while (!dvalid && conversions < 8) begin
            @(posedge cmp_en);
            @(negedge cmp_en);
            #1;
            conversions++;
        end
        check(dvalid && conversions == 5, $sformatf("DVALID high at the fifth conversion, got %0d", conversions));
    endtask

    initial begin
        int  code, frame_count, nearest;
        bit  search_failed;
        real residual;

        // Noise-free parts across the trim range
        $display("case offsets");
        for (real offset = -50.05; offset < 50.0; offset += 1.3) begin
            offset_mv = offset;
            search(code, frame_count, search_failed);
            nearest = nearest_code();
            check(!search_failed, $sformatf("search at %+.2f mV did not fail", offset));
            check(magnitude(level_mv(5'(code), 1'b0)) - magnitude(level_mv(5'(nearest), 1'b0)) < 1e-9,
                  $sformatf("code %0d at %+.2f mV, nearest %0d", code, offset, nearest));
            check(frame_count == 5, $sformatf("5 frames at %+.2f mV, got %0d", offset, frame_count));
        end
        $display("  %0d checks, %0d failed", checks, failures);

        // Conversions resume after the search
        $display("case release");
        offset_mv = 7.7;
        search(code, frame_count, search_failed);
        check_release();

        // Noisy parts near half-step boundaries repeat frames
        $display("case noisy");
        noisy = 1'b1;
        foreach (noisy_offsets[i]) begin
            offset_mv = noisy_offsets[i];
            search(code, frame_count, search_failed);
            nearest = nearest_code();
            residual = level_mv(5'(code), 1'b0);
            $display("  offset %+.2f mV: code %0d in %0d frames, nearest %0d, residual %+.2f mV",
                     offset_mv, code, frame_count, nearest, residual);
            check(!search_failed && magnitude(residual) <= 1.5 * STEP_MV,
                  $sformatf("noisy search at %+.2f mV within one step of the nearest code", offset_mv));
        end
        noisy = 1'b0;

        // A 2 to 2 tie of the sign votes takes sign 0
        $display("case tied_sign");
        behaviour = TIED_SIGN;
        offset_mv = 0.4;
        search(code, frame_count, search_failed);
        check(!search_failed && code == 0, $sformatf("tied sign votes give code 0, got %0d", code));

        // Votes that never lead by three fail after eight frames of one bit
        $display("case split_votes");
        behaviour = SPLIT_VOTES;
        offset_mv = -20.0;
        search(code, frame_count, search_failed);
        check(search_failed && frame_count == 9, $sformatf("split votes fail after 1 + 8 frames, got %0d, failed %0d",
                                                           frame_count, search_failed));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
