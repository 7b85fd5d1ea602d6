// ALKIR model bench

`timescale 1ns / 1ps

module alkir_model_tb;

    localparam int SAMPLES = 32;
    localparam int FIRST = 1;
    localparam int SUPERFRAMES = 7;
    localparam int LAGS = 176;
    localparam int MAX_EVENTS = 2048;

    string parameters, out_dir;
    int draws, parts, conversions, seed;
    real period, tone_frequency, tone_amplitude;
    real gate_start, gate_stop;

    // Sequencer and the clocked model
    `include "alkir_converter.svh"

    // The draw loop: the same model with weight columns, fed recorded events
    logic [23:0] r_samp, r_park;
    logic [1:0]  r_park_s;
    logic [6:0]  r_up, r_dn;
    logic [5:0]  r_share, r_track, r_conn;
    logic        r_split, r_cmprst, r_cmp_en, r_dec;
    real         r_zero = 0.0;

    alkir_adc #(.SAMPLES(SAMPLES)) weighted (
        .clk(1'b0), .vinp(r_zero), .vinn(r_zero), .samp(r_samp), .park(r_park),
        .park_s(r_park_s), .up(r_up), .dn(r_dn), .share(r_share), .track(r_track),
        .conn(r_conn), .split(r_split), .cmprst(r_cmprst), .cmp_en(r_cmp_en),
        .calh(1'b0), .trim_reg(5'd16), .dec(r_dec)
    );

    // Clock and input
    always #(period / 2.0) clk = !clk;

    function automatic real input_at(input real time_ns);
        if (time_ns < gate_start || time_ns >= gate_stop)
            return 0.0;
        return tone_amplitude * $sin(2.0 * 3.14159265358979 * tone_frequency * time_ns * 1e-9);
    endfunction

    // Superframe and cycle of the sequencer
    int superframe = 0;
    always @(posedge clk)
        if (!sequencer.active)
            superframe <= 0;
        else if (sequencer.cycle == 5'd31)
            superframe <= superframe + 1;

    function automatic int current_superframe();
        return sequencer.active ? superframe : -1;
    endfunction

    // Recorded switch events, as the clocked model applies them
    logic [121:0] event_switches [MAX_EVENTS];
    int  event_column [MAX_EVENTS];
    int  event_count = 0;
    logic recording = 1'b0;
    real sample_input [SAMPLES + 1];

    // First decision of each conversion: event index, phase, conversion cycle
    int  first_event [64];
    int  first_phase [64];
    int  first_cycle [64];
    real first_value [64];
    int  first_count = 0;

    logic [121:0] switches;
    assign switches = {samp, park, park_s, up, dn, share, track, conn, split, cmprst, cmp_en};

    task automatic record_event();
        if (event_count >= MAX_EVENTS)
            $fatal(1, "model bench: more than %0d switch events", MAX_EVENTS);
        event_switches[event_count] = switches;
        if (current_superframe() == FIRST) begin
            event_column[event_count] = sequencer.cycle + 1;
            if (!clk)
                sample_input[sequencer.cycle + 1] = vinp - vinn;
        end else begin
            event_column[event_count] = 0;
        end
        event_count++;
    endtask

    always @(switches) begin
        #0.1;
        if (recording)
            record_event();
    end

    logic first_taken = 1'b0;
    always @(posedge clk) begin
        if (recording && cmp_en && !first_taken && first_count < 64 &&
            current_superframe() < SUPERFRAMES) begin
            first_event[first_count] = event_count - 1;
            first_phase[first_count] = conn[0] ? 0 : 1;
            first_cycle[first_count] = 32 * current_superframe() + (conn[0] ? 16 : 0);
            first_value[first_count] = model.cmp_difference(0);
            first_count++;
            first_taken <= 1'b1;
        end
        if (!cmp_en)
            first_taken <= 1'b0;
    end

    // Follow the input every 50 ps, off the instants of the switch events
    initial begin
        #0.025;
        forever begin
            vinp = model.vcm + 0.5 * input_at($realtime);
            vinn = model.vcm - 0.5 * input_at($realtime);
            #0.05;
        end
    end

    // Reset the sequencer and the model's state for a run from the zero state
    task automatic restart();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        model.reset_state();
        model.apply_switches();
        if (recording)
            record_event();
        #(period / 4.0);
        rst_n = 1'b1;
    endtask

    // Clocked run with the tone gated to superframe FIRST, recording events
    task automatic clocked_run();
        event_count = 0;
        first_count = 0;
        for (int k = 0; k <= SAMPLES; k++)
            sample_input[k] = 0.0;
        gate_start = 1e30;
        gate_stop = 1e30;
        recording = 1'b1;
        restart();
        // Open the gate at the rising edge that starts the superframe
        do @(posedge clk); while (!(sequencer.active && superframe == FIRST - 1 &&
                                    sequencer.cycle == 5'd31));
        gate_start = $realtime;
        gate_stop = $realtime + 32.0 * period;
        do @(posedge clk); while (current_superframe() != SUPERFRAMES);
        recording = 1'b0;
        gate_start = 1e30;
        rst_n = 1'b0;
    endtask

    // Replay the recorded events on the weighted model. Each conversion's
    // weights are scaled by its own MSB step, as its SAR scales its code, so
    // the weights are those of y with a DC gain near 1.
    real weights [2][LAGS];
    real constant_at [64];
    real predicted [64];
    real held [SAMPLES + 1];

    task automatic replay();
        int next, lag, pending;
        real value, step, scale;
        weighted.reset_state();
        for (int phase = 0; phase < 2; phase++)
            for (int k = 0; k < LAGS; k++)
                weights[phase][k] = 0.0;
        next = 0;
        pending = -1;
        for (int e = 0; e < event_count; e++) begin
            {r_samp, r_park, r_park_s, r_up, r_dn, r_share, r_track, r_conn, r_split,
             r_cmprst, r_cmp_en} = event_switches[e];
            weighted.sample_column = event_column[e];
            #1;
            weighted.apply_switches();

            // Scale a conversion's weights once its MSB group has moved
            if (pending >= 0 && (r_up[1:0] != 2'b00 || r_dn[1:0] != 2'b00)) begin
                step = weighted.cmp_difference(0) - constant_at[pending];
                step = (step < 0.0) ? -step : step;
                if (step < 1e-6)
                    $fatal(1, "model bench: the MSB group does not move the top plates");
                scale = -0.5 * (weighted.vrefp - weighted.vrefn) / step;
                for (int k = 1; k <= SAMPLES; k++) begin
                    lag = first_cycle[pending] - (32 * FIRST + k - 1);
                    if (lag >= 0 && lag < LAGS)
                        weights[first_phase[pending]][lag] += scale * held[k];
                end
                pending = -1;
            end

            // Keep the top plates at each first decision
            while (next < first_count && first_event[next] == e) begin
                if (pending >= 0)
                    $fatal(1, "model bench: conversion %0d has no MSB move", pending);
                constant_at[next] = weighted.cmp_difference(0);
                value = constant_at[next];
                for (int k = 1; k <= SAMPLES; k++) begin
                    held[k] = weighted.cmp_difference(k);
                    value += held[k] * sample_input[k];
                    lag = first_cycle[next] - (32 * FIRST + k - 1);
                    if (lag < 0 && (held[k] > 1e-12 || held[k] < -1e-12))
                        $fatal(1, "model bench: an output depends on a later sample");
                end
                predicted[next] = value;
                pending = next;
                next++;
            end
        end
    endtask

    // Largest difference between the clocked model and the draw loop
    function automatic real check_error();
        real worst, error;
        worst = 0.0;
        if (first_count < 2 * (SUPERFRAMES - 1))
            $fatal(1, "model bench: %0d conversions recorded", first_count);
        for (int n = 0; n < first_count; n++) begin
            error = first_value[n] - predicted[n];
            error = (error < 0) ? -error : error;
            if (error > worst)
                worst = error;
        end
        return worst;
    endfunction

    task automatic write_weights(input int file, input int draw);
        for (int phase = 0; phase < 2; phase++) begin
            $fwrite(file, "%0d %0d", draw, phase);
            for (int k = 0; k < LAGS; k++)
                $fwrite(file, " %.9e", weights[phase][k]);
            $fwrite(file, "\n");
        end
    endtask

    // Host trim search from calibration decisions: sign by a majority of
    // four (a tie takes sign 0), then each magnitude bit from CALH-high
    // decisions repeated until one value leads by three
    function automatic logic [4:0] noisy_search(output int frames);
        int ones, zeros, votes, magnitude, trial;
        logic sign, vote;
        frames = 1;
        ones = 0;
        for (int k = 0; k < 4; k++)
            ones += model.decide(0.0, 5'd16, 1'b0);
        sign = (ones > 2) ? 1'b0 : (ones < 2) ? 1'b1 : 1'b0;
        magnitude = 0;
        for (int weight = 8; weight >= 1; weight /= 2) begin
            trial = magnitude + weight - 1;
            ones = 0;
            zeros = 0;
            votes = 0;
            while (ones - zeros < 3 && zeros - ones < 3) begin
                if (votes % 3 == 0)
                    frames++;
                if (votes >= 3000)
                    $fatal(1, "model bench: no decision at code %0d", trial);
                if (model.decide(0.0, {sign, 4'(trial)}, 1'b1))
                    ones++;
                else
                    zeros++;
                votes++;
            end
            vote = ones > zeros;
            if (vote == !sign)
                magnitude += weight;
        end
        return {sign, 4'(magnitude)};
    endfunction

    int file, draw_seed, frames, total_frames, above, code_count;
    real worst_check, check, span, residual, worst_residual;
    logic [4:0] found;

    initial begin
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "model bench: no +parameters");
        if (!$value$plusargs("out=%s", out_dir)) $fatal(1, "model bench: no +out");
        if (!$value$plusargs("draws=%d", draws)) $fatal(1, "model bench: no +draws");
        if (!$value$plusargs("parts=%d", parts)) $fatal(1, "model bench: no +parts");
        if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model bench: no +conversions");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "model bench: no +seed");
        model.load_parameters(parameters);
        weighted.load_parameters(parameters);
        period = 1e9 / model.fclk;
        gate_start = 1e30;
        gate_stop = 1e30;

        // Draw loop against the clocked model: nominal, then two draws
        tone_frequency = model.fclk / 16.0 * 409.0 / 2048.0;
        tone_amplitude = 2.0 * (model.vrefp - model.vrefn) * 0.25;
        worst_check = 0.0;
        for (int run = 0; run < 3; run++) begin
            if (run == 0) begin
                model.nominal_units();
                weighted.nominal_units();
            end else begin
                draw_seed = seed + run;
                model.draw_units(draw_seed);
                draw_seed = seed + run;
                weighted.draw_units(draw_seed);
            end
            clocked_run();
            replay();
            check = check_error();
            $display("draw loop against clocked model, run %0d: %0d conversions, largest difference %.3e V",
                     run, first_count, check);
            if (check > worst_check)
                worst_check = check;
        end
        $display("check_difference_uv = %.6f", worst_check * 1e6);

        // Record the nominal events once more for the draws
        model.nominal_units();
        clocked_run();
        file = $fopen({out_dir, "/weights.txt"}, "w");
        if (file == 0) $fatal(1, "model bench: cannot write weights");
        weighted.nominal_units();
        replay();
        write_weights(file, -1);
        draw_seed = seed;
        for (int draw = 0; draw < draws; draw++) begin
            weighted.draw_units(draw_seed);
            replay();
            write_weights(file, draw);
            if ((draw + 1) % 200 == 0)
                $display("draw %0d of %0d", draw + 1, draws);
        end
        $fclose(file);

        // Full-scale coherent tone near 1 MHz on the nominal part, with noise
        tone_amplitude = 2.0 * (model.vrefp - model.vrefn) / 2.0;
        model.nominal_units();
        model.noise_on = 1'b1;
        model.noise_seed = seed;
        file = $fopen({out_dir, "/codes.txt"}, "w");
        if (file == 0) $fatal(1, "model bench: cannot write codes");
        restart();
        gate_start = 0.0;
        gate_stop = 1e30;
        code_count = 0;
        while (code_count < conversions) begin
            @(negedge clk);
            if (sequencer.last) begin
                #0.01;
                $fwrite(file, "%0d\n", dout);
                code_count++;
            end
        end
        $fclose(file);
        gate_start = 1e30;

        // Noisy trim search over parts spread evenly across the trim span
        span = 0.5 * ((model.flip_end[0] > model.flip_end[1]) ?
                      model.flip_end[0] - model.flip_end[1] :
                      model.flip_end[1] - model.flip_end[0]);
        above = 0;
        total_frames = 0;
        worst_residual = 0.0;
        for (int part = 0; part < parts; part++) begin
            model.offset = -span + (part + 0.5) * 2.0 * span / parts - model.flip_zero[1];
            found = noisy_search(frames);
            total_frames += frames;
            residual = model.flip_level(found, 1'b0);
            residual = (residual < 0) ? -residual : residual;
            if (residual > 2e-3)
                above++;
            if (residual > worst_residual)
                worst_residual = residual;
        end
        model.offset = 0.0;
        model.noise_on = 1'b0;
        $display("search_parts = %0d", parts);
        $display("search_frames_mean = %.3f", real'(total_frames) / parts);
        $display("search_worst_mv = %.4f", worst_residual * 1e3);
        $display("parts_above_2mv_pct = %.4f", 100.0 * above / parts);
        $display("model bench done");
        $finish;
    end

endmodule
