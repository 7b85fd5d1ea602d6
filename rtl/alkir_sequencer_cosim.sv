// ALKIR sequencer for ngspice d_cosim

`timescale 1ps / 1ps

// d_cosim joins the ports in declaration order into one input vector and one
// output vector, and takes each field from its most significant bit down
// (samp23 first, samp0 last). The Icarus shim carries at most 32 bits a
// port, so every field stays a port of its own.
module alkir_sequencer_cosim (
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

    alkir_sequencer sequencer (.*);

endmodule
