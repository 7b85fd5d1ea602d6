// ALKIR sequencer and clocked model

    logic        clk = 1'b0, rst_n = 1'b0, cal = 1'b0;
    logic [4:0]  trim = 5'd16;
    logic        dec;
    logic [23:0] samp, park;
    logic [1:0]  park_s;
    logic [6:0]  up, dn, dout;
    logic [5:0]  share, track, conn;
    logic        split, cmprst, cmp_en, calh, dvalid;
    logic [4:0]  trim_reg;
    real         vinp, vinn;

    alkir_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .cal(cal), .dec(dec), .trim(trim),
        .samp(samp), .park(park), .park_s(park_s), .up(up), .dn(dn),
        .share(share), .track(track), .conn(conn), .split(split),
        .cmprst(cmprst), .cmp_en(cmp_en), .calh(calh), .dout(dout),
        .dvalid(dvalid), .trim_reg(trim_reg)
    );

    alkir_adc #(.SAMPLES(0)) model (
        .clk(clk), .vinp(vinp), .vinn(vinn), .samp(samp), .park(park),
        .park_s(park_s), .up(up), .dn(dn), .share(share), .track(track),
        .conn(conn), .split(split), .cmprst(cmprst), .cmp_en(cmp_en),
        .calh(calh), .trim_reg(trim_reg), .dec(dec)
    );
