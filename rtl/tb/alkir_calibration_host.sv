// ALKIR calibration host

module alkir_calibration_host #(
    parameter int VOTE_LEAD = 3,
    parameter int VOTE_FRAMES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [6:0] dout,
    input  logic       dvalid,
    output logic       cal,
    output logic [4:0] trim,
    output logic       done,
    output logic       failed,
    output logic [5:0] frames
);

    typedef enum logic [1:0] {SIGN, MAGNITUDE, RELEASE, FINISHED} state_t;

    state_t     state;
    logic [1:0] released;
    logic [3:0] step;
    logic       loaded;
    logic       sign;
    logic [3:0] size, weight;
    int         ones, zeros, bit_frames;

    function automatic int count_ones(input logic [6:0] value, input int first, input int last);
        int total;
        total = 0;
        for (int k = first; k <= last; k++)
            total += value[k];
        return total;
    endfunction

    // Follow the sequencer's count: cycle 0 starts at the third rising edge
    // with RST_N high, and step is the cycle within its frame
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            released <= '0;
            step     <= '0;
            loaded   <= 1'b0;
        end else begin
            released <= (released == 2'd3) ? released : released + 2'd1;
            step     <= (released == 2'd3) ? step + 4'd1 : 4'd0;
            if (released == 2'd3 && step == 4'd15)
                loaded <= 1'b1;
        end
    end

    // Read DOUT at the rising edge after each load (the one that starts
    // cycle 8 of a frame) and set TRIM, which the sequencer takes at the next
    // frame boundary. The first load after reset is frame 0's, at code 16.
    always_ff @(posedge clk or negedge rst_n) begin
        int         ones_now, zeros_now, votes;
        logic [3:0] kept;
        if (!rst_n) begin
            state      <= SIGN;
            cal        <= start;
            trim       <= 5'd16;
            done       <= 1'b0;
            failed     <= 1'b0;
            frames     <= '0;
            sign       <= 1'b0;
            size       <= '0;
            weight     <= 4'd8;
            ones       <= 0;
            zeros      <= 0;
            bit_frames <= 0;
        end else if (released == 2'd3 && step == 4'd0 && state == RELEASE) begin
            // Stop one cycle after the register took the final code
            state <= FINISHED;
            done  <= 1'b1;
        end else if (released == 2'd3 && step == 4'd7 && loaded && (state == SIGN || state == MAGNITUDE)) begin
            frames <= frames + 6'd1;
            if (dvalid)
                failed <= 1'b1;

            if (state == SIGN) begin
                // Take the sign from decisions 1 to 4, a 2 to 2 tie as sign 0
                votes = count_ones(dout, 3, 6);
                sign  <= votes < 2;
                trim  <= {votes < 2, 4'd7};
                state <= MAGNITUDE;
            end else begin
                // Add decisions 5 to 7 until one value leads by VOTE_LEAD
                ones_now  = ones + count_ones(dout, 0, 2);
                zeros_now = zeros + 3 - count_ones(dout, 0, 2);
                if (ones_now - zeros_now >= VOTE_LEAD || zeros_now - ones_now >= VOTE_LEAD) begin
                    // Keep the bit while the decision still shows the offset untrimmed
                    kept = ((ones_now > zeros_now) == !sign) ? size + weight : size;
                    size       <= kept;
                    weight     <= weight >> 1;
                    ones       <= 0;
                    zeros      <= 0;
                    bit_frames <= 0;
                    if (weight == 4'd1) begin
                        trim  <= {sign, kept};
                        cal   <= 1'b0;
                        state <= RELEASE;
                    end else begin
                        trim <= {sign, kept + (weight >> 1) - 4'd1};
                    end
                end else if (bit_frames + 1 >= VOTE_FRAMES) begin
                    failed <= 1'b1;
                    done   <= 1'b1;
                    cal    <= 1'b0;
                    state  <= FINISHED;
                end else begin
                    ones       <= ones_now;
                    zeros      <= zeros_now;
                    bit_frames <= bit_frames + 1;
                end
            end
        end
    end

endmodule
