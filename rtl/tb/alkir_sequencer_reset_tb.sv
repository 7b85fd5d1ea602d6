// ALKIR sequencer reset test

`timescale 1ps / 1ps

module alkir_sequencer_reset_tb;

    localparam int PERIOD = 12500;
    localparam int WIDTH  = 99;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cal = 1'b0;
    logic        dec = 1'b0;
    logic [4:0]  trim = 5'd19;
    logic [23:0] samp, park;
    logic [1:0]  park_s;
    logic [6:0]  up, dn;
    logic [5:0]  share, track, conn;
    logic        split, cmprst, cmp_en, calh;
    logic [6:0]  dout;
    logic        dvalid;
    logic [4:0]  trim_reg;

    alkir_sequencer dut (.*);

    wire [WIDTH-1:0] outputs = {samp, park, park_s, up, dn, share, track, conn,
                                split, cmprst, cmp_en, calh, dout, dvalid, trim_reg};

    // Bits that were ever unknown since reset was asserted
    logic [WIDTH-1:0] seen_unknown = '0;
    int checks = 0;

    always #(PERIOD / 2) clk = ~clk;

    // Toggle the comparator so that both SAR branches run
    always @(posedge clk) dec <= ~dec;

    // Check every output bit a quarter cycle after each edge
    task automatic check_outputs();
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                seen_unknown[bit_index] = 1'b1;
        checks++;
    endtask

    int unknown_outputs;

    initial begin
        // Hold reset from time zero, with every register still unknown
        $display("asserting reset with the sequencer in its power-up state");
        repeat (2) @(posedge clk);
        #(PERIOD / 4) check_outputs();
        @(negedge clk);
        #(PERIOD / 4) check_outputs();

        // Release reset and run past the first four conversions
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        $display("reset released, running 120 cycles, calibrating from cycle 40 to 80");
        fork
            begin
                repeat (40) @(posedge clk);
                cal = 1'b1;
                repeat (40) @(posedge clk);
                cal = 1'b0;
            end
        join_none
        repeat (120) begin
            @(posedge clk);
            #(PERIOD / 4) check_outputs();
            @(negedge clk);
            #(PERIOD / 4) check_outputs();
        end

        // Assert reset again in mid-conversion
        rst_n = 1'b0;
        #(PERIOD / 4) check_outputs();
        repeat (4) begin
            @(posedge clk);
            #(PERIOD / 4) check_outputs();
        end

        unknown_outputs = 0;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            unknown_outputs += seen_unknown[bit_index];
        $display("%0d checks of %0d output bits", checks, WIDTH);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
