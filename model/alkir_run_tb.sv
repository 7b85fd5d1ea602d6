// ALKIR model run on a tone or DC input

`timescale 1ns / 1ps

module alkir_run_tb;

    string parameters, out_path;
    real amplitude, frequency, offset_v, period;
    int conversions, trim_code, file, count;

    `include "alkir_converter.svh"

    real  first_difference = 0.0;
    logic first_taken = 1'b0;

    // Follow the input every 50 ps, off the instants of the switch events
    initial begin
        #0.025;
        forever begin
            vinp = model.vcm + 0.5 * (offset_v + amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1e-9));
            vinn = model.vcm - 0.5 * (offset_v + amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1e-9));
            #0.05;
        end
    end

    // Clock and reset as the converter benches time them: first rising edge
    // at one period, reset released in the low half of the fourth cycle
    initial begin
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "model run: no +parameters");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model run: no +out");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model run: no +amplitude");
        if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "model run: no +frequency");
        if (!$value$plusargs("dc=%f", offset_v)) $fatal(1, "model run: no +dc");
        if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model run: no +conversions");
        if (!$value$plusargs("trim=%d", trim_code)) trim_code = 16;
        trim = 5'(trim_code);
        model.load_parameters(parameters);
        period = 1e9 / model.fclk;
        file = $fopen(out_path, "w");
        if (file == 0) $fatal(1, "model run: cannot write %s", out_path);
        fork
            begin
                #(period + 0.05);
                forever begin
                    clk = 1'b1;
                    #(period / 2.0);
                    clk = 1'b0;
                    #(period / 2.0);
                end
            end
            begin
                #(3.75 * period + 0.05);
                rst_n = 1'b1;
            end
        join_none

        // Write the code of every conversion, the first after reset first
        count = 0;
        while (count < conversions) begin
            @(negedge clk);
            if (sequencer.last) begin
                #0.01;
                $fwrite(file, "%0d %.9e\n", dout, first_difference);
                count++;
            end
        end
        $fclose(file);
        $finish;
    end

    // Keep the top-plate difference at each first decision beside the code
    always @(posedge clk) begin
        if (cmp_en && !first_taken)
            first_difference <= model.cmp_difference(0);
        first_taken <= cmp_en;
    end

endmodule
