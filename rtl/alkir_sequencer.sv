// ALKIR sequencer

module alkir_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal,
    input  logic        dec,
    input  logic [4:0]  trim,
    output logic [23:0] samp,
    output logic [23:0] park,
    output logic [1:0]  park_s,
    output logic [6:0]  up,
    output logic [6:0]  dn,
    output logic [5:0]  share,
    output logic [5:0]  track,
    output logic [5:0]  conn,
    output logic        split,
    output logic        cmprst,
    output logic        cmp_en,
    output logic        calh,
    output logic [6:0]  dout,
    output logic        dvalid,
    output logic [4:0]  trim_reg
);

    typedef struct packed {
        logic [23:0] samp;
        logic [23:0] park;
        logic [1:0]  park_s;
        logic [5:0]  share;
        logic [5:0]  track;
        logic [5:0]  conn;
        logic        split;
        logic        cmprst;
        logic        cmp_en;
    } control_t;

    // Fields in declaration order: samp, park, park_s, share, track, conn,
    // split, cmprst, cmp_en
    localparam control_t RESET_STATE = {24'h000000, 24'hffffff, 2'b11, 6'b111111, 6'b111111,
                                        6'b000000, 1'b1, 1'b1, 1'b0};

    // The schedule is indexed by half cycle, h = 2 * cycle + 1 after the
    // falling edge. The even frame converts (MSBa with LSB) in halves 33 to 46
    // and the odd frame (MSBb with LSB) in halves 1 to 14 of the following
    // superframe, which exists only once primed is set. Terms of the even
    // frame (a) lie in halves 0 to 46 and those of the odd frame (b) in halves
    // 32 to 63 and 0 to 14, and each is dropped while its frame calibrates.
    function automatic logic in_range(input logic [5:0] h, input int first, input int last);
        return (int'(h) >= first) && (int'(h) <= last);
    endfunction

    function automatic logic moved_a(input logic [5:0] h, input int group);
        return in_range(h, 33 + 2 * group, 46);
    endfunction

    function automatic logic moved_b(input logic [5:0] h, input logic primed, input int group);
        return primed && in_range(h, 1 + 2 * group, 14);
    endfunction

    function automatic logic lsb_held_a(input logic [5:0] h, input int tap);
        return in_range(h, 16 + 2 * tap, 32);
    endfunction

    function automatic logic lsb_held_b(input logic [5:0] h, input logic primed, input int tap);
        return in_range(h, 48 + 2 * tap, 63) || (primed && h == 6'd0);
    endfunction

    function automatic control_t schedule(input logic [5:0] h, input logic primed,
                                          input logic cal_a, input logic cal_b);
        logic [23:0] samp_next, park_next;
        logic [1:0]  park_s_next;
        logic [5:0]  share_next, track_next, conn_next;
        logic        window_a, window_b, live_a, live_b;
        int          group;

        window_a = in_range(h, 33, 46);
        window_b = primed && in_range(h, 1, 14);
        live_a   = !cal_a;
        live_b   = !cal_b;

        // MSBa and MSBb taps
        for (int t = 0; t < 8; t++) begin
            samp_next[t]     = live_a && (int'(h) == 2 * t);
            park_next[t]     = !(live_a && (in_range(h, 2 * t, 32) || moved_a(h, 1)));
            samp_next[8 + t] = live_b && (int'(h) == 32 + 2 * t);
            park_next[8 + t] = !(live_b && (in_range(h, 32 + 2 * t, 63) ||
                                            (primed && h == 6'd0) || moved_b(h, primed, 1)));
        end

        // LSB taps 9 to 16, tap 16 is never a SAR group
        for (int t = 0; t < 8; t++) begin
            group = (t < 4) ? 2 : (t < 6) ? 3 : (t == 6) ? 4 : 0;
            samp_next[16 + t] = (live_a && int'(h) == 16 + 2 * t) ||
                                (live_b && int'(h) == 48 + 2 * t);
            park_next[16 + t] = !((live_a && (lsb_held_a(h, t) ||
                                              (group != 0 && moved_a(h, group)))) ||
                                  (live_b && (lsb_held_b(h, primed, t) ||
                                              (group != 0 && moved_b(h, primed, group)))));
        end

        // Tap 16 pieces follow the tap net while the split switches are closed
        park_s_next[1] = !((live_a && (lsb_held_a(h, 7) || moved_a(h, 5))) ||
                           (live_b && (lsb_held_b(h, primed, 7) || moved_b(h, primed, 5))));
        park_s_next[0] = !((live_a && (lsb_held_a(h, 7) || moved_a(h, 6))) ||
                           (live_b && (lsb_held_b(h, primed, 7) || moved_b(h, primed, 6))));

        // Share from the fourth tap's falling edge for one cycle
        share_next[0] = live_a && in_range(h, 7, 8);
        share_next[1] = live_a && in_range(h, 15, 16);
        share_next[2] = live_b && in_range(h, 39, 40);
        share_next[3] = live_b && in_range(h, 47, 48);
        share_next[4] = (live_a && in_range(h, 23, 24)) || (live_b && in_range(h, 55, 56));
        share_next[5] = (live_a && in_range(h, 31, 32)) ||
                        (live_b && (h == 6'd63 || (primed && h == 6'd0)));

        // Float the top plates from the rising edge after the share
        track_next[0] = !in_range(h, 8, 46);
        track_next[1] = !in_range(h, 16, 46);
        track_next[2] = !(in_range(h, 40, 63) || (primed && in_range(h, 0, 14)));
        track_next[3] = !(in_range(h, 48, 63) || (primed && in_range(h, 0, 14)));
        track_next[4] = !(in_range(h, 24, 46) || in_range(h, 56, 63) ||
                          (primed && in_range(h, 0, 14)));
        track_next[5] = !(in_range(h, 32, 46) || (primed && in_range(h, 0, 14)));

        conn_next = {window_a || window_b, window_a || window_b, window_b, window_b,
                     window_a, window_a};

        return {samp_next, park_next, park_s_next, share_next, track_next, conn_next,
                !(window_a || window_b), !(window_a || window_b), window_a || window_b};
    endfunction

    logic       rst_meta, rst_sync_n;
    logic       active, primed;
    logic [4:0] cycle;

    // Release reset through two flops, so cycle 0 starts at the third rising
    // edge at which rst_n is high
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    // Count cycles of the superframe
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            active <= 1'b0;
            primed <= 1'b0;
            cycle  <= '0;
        end else begin
            active <= 1'b1;
            cycle  <= active ? cycle + 5'd1 : 5'd0;
            if (active && cycle == 5'd31)
                primed <= 1'b1;
        end
    end

    // Take CAL for a frame at the rising edge that starts the frame's last
    // cycle (15 or 31), or the cycle before cycle 0. The even frame has no
    // term in cycle 31 and the odd frame none in cycle 15, so a flag never
    // changes while the schedule reads it.
    logic cal_a, cal_b;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_a <= 1'b0;
            cal_b <= 1'b0;
        end else begin
            if (!rst_sync_n || (active && cycle == 5'd30))
                cal_a <= cal;
            if (active && cycle == 5'd14)
                cal_b <= cal;
        end
    end

    // Load the comparator trim at every frame boundary, while the comparator
    // is held in reset
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            trim_reg <= '0;
        else if (!active || cycle[3:0] == 4'd15)
            trim_reg <= trim;
    end

    logic [4:0] next_cycle;
    logic       next_primed;
    control_t   rise_high, rise_low;
    control_t   fall_low, fall_high;

    assign next_cycle  = active ? cycle + 5'd1 : 5'd0;
    assign next_primed = primed || (active && cycle == 5'd31);

    // Schedule for the cycle that the next rising edge starts
    assign rise_high = schedule({next_cycle, 1'b0}, next_primed, cal_a, cal_b);
    assign rise_low  = schedule({next_cycle, 1'b1}, next_primed, cal_a, cal_b);

    // Schedule for the halves either side of the next falling edge. The cycle
    // before cycle 0 keeps the reset state, so the shares open at the rising
    // edge of cycle 0 and never overlap the first sample.
    assign fall_low  = active ? schedule({cycle, 1'b1}, primed, cal_a, cal_b) : RESET_STATE;
    assign fall_high = schedule({next_cycle, 1'b0}, next_primed, cal_a, cal_b);

    // A rising-edge register holds a bit high for every cycle in which the
    // schedule has it high, and a falling-edge register for every falling-to-
    // falling span. Their AND follows the schedule exactly as long as no low
    // lasts only half a cycle, and only one of its inputs moves at any edge.
    control_t rise_any, fall_any, fall_now;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            rise_any <= RESET_STATE;
        else
            rise_any <= rise_high | rise_low;
    end

    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            fall_any <= RESET_STATE;
            fall_now <= RESET_STATE;
        end else begin
            fall_any <= fall_low | fall_high;
            fall_now <= fall_low;
        end
    end

    // Drive outputs from one register or an AND of opposite-edge registers
    assign samp   = rise_any.samp & fall_any.samp;
    assign park   = rise_any.park & fall_any.park;
    assign park_s = rise_any.park_s & fall_any.park_s;
    assign share  = rise_any.share & fall_any.share;
    assign track  = rise_any.track & fall_any.track;
    assign conn   = fall_now.conn;
    assign split  = fall_now.split;
    assign cmprst = fall_now.cmprst;
    assign cmp_en = fall_now.cmp_en;

    // Read decision k at the falling edge of cycle 16 + k, or k for the odd frame
    logic       decide, last, window_b_now, calibrating;
    logic [2:0] step;
    logic [6:0] sar;
    logic [2:0] converted;

    assign window_b_now = primed && cycle[4:3] == 2'b00;
    assign step   = cycle[2:0];
    assign decide = active && step != 3'd0 && (window_b_now || cycle[4:3] == 2'b10);
    assign last   = decide && step == 3'd7;
    assign calibrating = window_b_now ? cal_b : cal_a;

    // A calibration frame moves no group, raises CALH after decision 4 and
    // restarts the count of conversions that DVALID waits for
    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            sar       <= '0;
            up        <= '0;
            dn        <= '0;
            calh      <= 1'b0;
            dout      <= '0;
            dvalid    <= 1'b0;
            converted <= '0;
        end else if (last) begin
            dout      <= {sar[6:1], dec};
            dvalid    <= !calibrating && (converted == 3'd4);
            if (calibrating)
                converted <= '0;
            else
                converted <= (converted == 3'd4) ? converted : converted + 3'd1;
            up        <= '0;
            dn        <= '0;
            calh      <= 1'b0;
        end else if (decide) begin
            sar[7 - step] <= dec;
            if (calibrating) begin
                if (step == 3'd4)
                    calh <= 1'b1;
            end else if (step == 3'd1) begin
                up[window_b_now ? 1 : 0] <= dec;
                dn[window_b_now ? 1 : 0] <= !dec;
            end else begin
                up[step] <= dec;
                dn[step] <= !dec;
            end
        end
    end

endmodule
