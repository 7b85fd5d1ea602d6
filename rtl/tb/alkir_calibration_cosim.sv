// ALKIR sequencer with a calibration host for ngspice d_cosim

`timescale 1ps / 1ps

// The ports keep the order of alkir_sequencer_cosim, so the converter benches
// connect unchanged, and the host's own outputs follow. CAL starts the host
// at reset, and the host drives the sequencer's CAL and TRIM in place of the
// pins, so the pin TRIM is left unread.
module alkir_calibration_cosim (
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
    output logic [4:0]  trim_reg,
    output logic        host_cal,
    output logic        host_done,
    output logic        host_failed
);

    logic [4:0] host_trim;
    logic [5:0] host_frames;

    alkir_calibration_host host (
        .clk, .rst_n, .start(cal), .dout, .dvalid,
        .cal(host_cal), .trim(host_trim), .done(host_done), .failed(host_failed),
        .frames(host_frames)
    );

    alkir_sequencer sequencer (
        .clk, .rst_n, .cal(host_cal), .dec, .trim(host_trim),
        .samp, .park, .park_s, .up, .dn, .share, .track, .conn, .split, .cmprst,
        .cmp_en, .calh, .dout, .dvalid, .trim_reg
    );

endmodule
