// ALKIR sequencer schedule dump
`timescale 1ns / 1ps

module schedule_dump_tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [23:0] samp, park;
    logic [1:0]  park_s;
    logic [5:0]  share, track, conn;
    logic        split;

    alkir_sequencer dut (
        .clk(clk), .rst_n(rst_n), .cal(1'b0), .dec(1'b0),
        .samp(samp), .park(park), .park_s(park_s), .share(share),
        .track(track), .conn(conn), .split(split)
    );

    always #6.25 clk = ~clk;

    // Print the outputs a quarter period after every edge
    task automatic dump(input int half_offset);
        $display("%0d %0d %0d %0d %h %h %b %b %b %b %b", dut.active, dut.primed, dut.cycle,
                 half_offset, samp, park, park_s, share, track, conn, split);
    endtask

    initial begin
        #20 rst_n = 1'b1;
        repeat (4 * 32 + 8) begin
            @(posedge clk);
            #3 dump(0);
            @(negedge clk);
            #3 dump(1);
        end
        $finish;
    end
endmodule
