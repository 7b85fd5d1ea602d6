// ALKIR real-number model

`timescale 1ns / 1ps

module alkir_adc #(
    parameter int SAMPLES = 0
) (
    input  logic        clk,
    input  real         vinp,
    input  real         vinn,
    input  logic [23:0] samp,
    input  logic [23:0] park,
    input  logic [1:0]  park_s,
    input  logic [6:0]  up,
    input  logic [6:0]  dn,
    input  logic [5:0]  share,
    input  logic [5:0]  track,
    input  logic [5:0]  conn,
    input  logic        split,
    input  logic        cmprst,
    input  logic        cmp_en,
    input  logic        calh,
    input  logic [4:0]  trim_reg,
    output logic        dec
);

    // Nets of one half: six subbank tops, H, 24 tap nets in sequencer order
    // (MSBa 1-8, MSBb 1-8, LSB 9-16), tap 16's 2-unit and 1-unit pieces, CMP
    localparam int NETS = 34;
    localparam int H = 6;
    localparam int TAP0 = 7;
    localparam int PIECE2 = 31;
    localparam int PIECE1 = 32;
    localparam int CMP = 33;
    localparam int UNITS = 128;
    localparam int CH_FIRST = 96;

    // Column 0 holds each voltage; in the draw loop columns 1 to SAMPLES hold
    // its weight on each input sample of one superframe
    localparam int COLUMNS = SAMPLES + 1;

    // Drives of a net
    localparam int FLOATING = 0;
    localparam int AT_VCM = 1;
    localparam int AT_VREFP = 2;
    localparam int AT_VREFN = 3;
    localparam int AT_INPUT = 4;

    // Parameters of the corner, from model/parameters.py
    real vdd, vcm, vrefp, vrefn, fclk, temperature;
    real mim_sigma;
    real unit_nominal [UNITS];
    real matrix_nominal [NETS][NETS];
    real completion, inject_q0, inject_q1, split_on;
    real flip_zero [2], flip_end [2], calh_flip [2];
    real noise_rms;
    int  loaded = 0;

    // State of both halves (P, N)
    real cap [2][NETS][NETS];
    real unit_value [2][UNITS];
    real voltage [2][NETS][COLUMNS];
    real share_start [2][NETS][COLUMNS];
    int  drive [2][NETS];
    int  group_of [2][NETS];
    logic [5:0] share_before = '0;
    logic split_before = 1'b0;

    // Comparator of the part
    real offset = 0.0;
    int  noise_seed = 1;
    logic noise_on = 1'b0;

    // Input of the present event: the voltages of the clocked model, or the
    // sample that the draw loop's event stands for
    int  sample_column = 0;
    real input_now [2][COLUMNS];

    // Units of a half: subbank pieces (3,1,2,2,2,2,1,3; D ends 2,1), then CH
    function automatic int unit_bottom(input int unit);
        int bank, slot, piece;
        int sizes_ab [8] = '{3, 1, 2, 2, 2, 2, 1, 3};
        int sizes_d [9] = '{3, 1, 2, 2, 2, 2, 1, 2, 1};
        if (unit >= CH_FIRST)
            return H;
        bank = unit / 16;
        slot = unit % 16;
        piece = 0;
        if (bank == 5) begin
            while (slot >= sizes_d[piece]) begin
                slot -= sizes_d[piece];
                piece++;
            end
            if (piece == 7) return PIECE2;
            if (piece == 8) return PIECE1;
        end else begin
            while (slot >= sizes_ab[piece]) begin
                slot -= sizes_ab[piece];
                piece++;
            end
        end
        // Two pieces a tap, pieces 7 and 8 of A_A to L_C form the fourth tap
        return TAP0 + 4 * bank + ((piece / 2 < 3) ? piece / 2 : 3);
    endfunction

    function automatic int unit_top(input int unit);
        return (unit >= CH_FIRST) ? -1 : unit / 16;
    endfunction

    // Read one 'name value run' line and check its name
    function automatic real read_value(input int file, input string name);
        string line, found, run;
        real value;
        int count;
        line = "";
        while (!$feof(file)) begin
            count = $fgets(line, file);
            if (count > 1 && line.substr(0, 0) != "#")
                break;
            line = "";
        end
        count = $sscanf(line, "%s %f %s", found, value, run);
        if (count != 3 || found != name) begin
            $display("model: parameter %s expected, read '%s'", name, line);
            $fatal(1, "model: unreadable parameter file");
        end
        return value;
    endfunction

    task automatic load_parameters(input string path);
        int file;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: no parameter file %s", path);
        vdd = read_value(file, "vdd_v");
        vcm = read_value(file, "vcm_v");
        vrefp = read_value(file, "vrefp_v");
        vrefn = read_value(file, "vrefn_v");
        fclk = read_value(file, "fclk_hz");
        temperature = read_value(file, "temp_c");
        mim_sigma = 0.01 * read_value(file, "mim_sigma_pct");
        for (int u = 0; u < UNITS; u++)
            unit_nominal[u] = read_value(file, $sformatf("unit_%0d_ff", u));
        for (int i = 0; i < NETS; i++)
            for (int j = 0; j < NETS; j++)
                matrix_nominal[i][j] = read_value(file, $sformatf("c_%0d_%0d_ff", i, j));
        split_on = read_value(file, "split_on_ff");
        completion = read_value(file, "share_completion");
        inject_q0 = read_value(file, "inject_q0_fc");
        inject_q1 = read_value(file, "inject_q1_fc_per_v");
        flip_zero[0] = 1e-3 * read_value(file, "trim_flip_0_mv");
        flip_end[0] = 1e-3 * read_value(file, "trim_flip_15_mv");
        flip_zero[1] = 1e-3 * read_value(file, "trim_flip_16_mv");
        flip_end[1] = 1e-3 * read_value(file, "trim_flip_31_mv");
        calh_flip[0] = 1e-3 * read_value(file, "calh_flip_0_mv");
        calh_flip[1] = 1e-3 * read_value(file, "calh_flip_16_mv");
        noise_rms = 1e-3 * read_value(file, "cmp_noise_mv");
        $fclose(file);
        loaded = 1;
        for (int half = 0; half < 2; half++)
            for (int u = 0; u < UNITS; u++)
                unit_value[half][u] = unit_nominal[u];
        build_matrices();
        reset_state();
    endtask

    // Capacitance matrix of each half: the measured matrix with its nominal
    // units replaced by the units of this part
    task automatic build_matrices();
        int bottom, top;
        real delta;
        for (int half = 0; half < 2; half++) begin
            for (int i = 0; i < NETS; i++)
                for (int j = 0; j < NETS; j++)
                    cap[half][i][j] = matrix_nominal[i][j];
            for (int u = 0; u < UNITS; u++) begin
                delta = unit_value[half][u] - unit_nominal[u];
                bottom = unit_bottom(u);
                top = unit_top(u);
                cap[half][bottom][bottom] += delta;
                if (top >= 0) begin
                    cap[half][top][top] += delta;
                    cap[half][bottom][top] -= delta;
                    cap[half][top][bottom] -= delta;
                end
            end
        end
    endtask

    // Draw every unit of both halves with the kit's mismatch
    task automatic draw_units(inout int seed);
        for (int half = 0; half < 2; half++)
            for (int u = 0; u < UNITS; u++)
                unit_value[half][u] = unit_nominal[u] *
                    (1.0 + mim_sigma * 1e-6 * real'($dist_normal(seed, 0, 1000000)));
        build_matrices();
    endtask

    task automatic nominal_units();
        for (int half = 0; half < 2; half++)
            for (int u = 0; u < UNITS; u++)
                unit_value[half][u] = unit_nominal[u];
        build_matrices();
    endtask

    // Reset: every share and VCM switch closed, so H and every net sit at VCM
    task automatic reset_state();
        for (int half = 0; half < 2; half++)
            for (int i = 0; i < NETS; i++) begin
                for (int c = 0; c < COLUMNS; c++) begin
                    voltage[half][i][c] = (c == 0) ? vcm : 0.0;
                    share_start[half][i][c] = 0.0;
                end
                drive[half][i] = AT_VCM;
                group_of[half][i] = i;
            end
        share_before = '0;
        split_before = 1'b0;
    endtask

    // Group of the SAR that moves a tap net: MSB bank (0 or 1), then 16, 8, 4
    function automatic int group_of_tap(input int tap);
        if (tap < 8) return 0;
        if (tap < 16) return 1;
        if (tap < 20) return 2;
        if (tap < 22) return 3;
        if (tap == 22) return 4;
        return -1;
    endfunction

    // Reference that a group's move puts on a half: up takes half P to VREFP
    // and half N to VREFN, down the reverse
    function automatic int reference(input int half, input int group);
        if (up[group] && dn[group])
            $fatal(1, "model: group %0d driven up and down at once", group);
        if (up[group]) return (half == 0) ? AT_VREFP : AT_VREFN;
        if (dn[group]) return (half == 0) ? AT_VREFN : AT_VREFP;
        return FLOATING;
    endfunction

    function automatic int tap_drive(input int half, input int tap);
        int group, moved;
        group = group_of_tap(tap);
        moved = (group >= 0) ? reference(half, group) : FLOATING;
        if (samp[tap] + park[tap] + (moved != FLOATING) > 1)
            $fatal(1, "model: tap %0d driven by two switches", tap + 1);
        if (samp[tap]) return AT_INPUT;
        if (park[tap]) return AT_VCM;
        return moved;
    endfunction

    function automatic int piece_drive(input int half, input int index, input int group);
        int moved;
        moved = reference(half, group);
        if (park_s[index] && moved != FLOATING)
            $fatal(1, "model: tap 16 piece driven by two switches");
        return park_s[index] ? AT_VCM : moved;
    endfunction

    function automatic real drive_level(input int code);
        case (code)
            AT_VCM:   return vcm;
            AT_VREFP: return vrefp;
            AT_VREFN: return vrefn;
            default:  return 0.0;
        endcase
    endfunction

    function automatic int root(input int half, input int net);
        while (group_of[half][net] != net)
            net = group_of[half][net];
        return net;
    endfunction

    task automatic connect_nets(input int half, input int first, input int second);
        int a, b;
        a = root(half, first);
        b = root(half, second);
        if (a != b)
            group_of[half][(a > b) ? a : b] = (a > b) ? b : a;
    endtask

    // One switch event on one half: refresh the tracked input, take the
    // charge of every net that floats, complete and inject at an opening
    // share, then hold the charge of every floating group under the new
    // switch states
    task automatic step_half(input int half);
        real charge [NETS][COLUMNS];
        real system [NETS][NETS];
        real right [NETS][COLUMNS];
        int  index [NETS];
        int  root_net [NETS];
        int  old_root [NETS];
        int  old_drive [NETS];
        logic needed [NETS];
        int  groups, code, r, pivot;
        real factor, level, held;

        for (int i = 0; i < NETS; i++) begin
            old_drive[i] = drive[half][i];
            old_root[i] = root(half, i);
        end

        // New drive of every net
        for (int bank = 0; bank < 6; bank++)
            drive[half][bank] = track[bank] ? AT_VCM : FLOATING;
        drive[half][H] = FLOATING;
        for (int tap = 0; tap < 24; tap++)
            drive[half][TAP0 + tap] = tap_drive(half, tap);
        drive[half][PIECE2] = piece_drive(half, 1, 5);
        drive[half][PIECE1] = piece_drive(half, 0, 6);
        drive[half][CMP] = cmprst ? AT_VCM : FLOATING;

        // Joins: connected tops with CMP, each sharing subbank with H, and
        // tap 16 with its pieces
        for (int i = 0; i < NETS; i++)
            group_of[half][i] = i;
        for (int bank = 0; bank < 6; bank++) begin
            if (conn[bank])
                connect_nets(half, bank, CMP);
            if (share[bank])
                for (int tap = 4 * bank; tap < 4 * bank + 4; tap++)
                    connect_nets(half, H, TAP0 + tap);
        end
        if (split) begin
            connect_nets(half, TAP0 + 23, PIECE2);
            connect_nets(half, TAP0 + 23, PIECE1);
        end

        // A joined group takes the drive of its members
        for (int i = 0; i < NETS; i++) begin
            r = root(half, i);
            root_net[i] = r;
            if (drive[half][i] != FLOATING) begin
                if (drive[half][r] != FLOATING && drive[half][r] != drive[half][i])
                    $fatal(1, "model: nets %0d and %0d joined to two drivers", r, i);
                drive[half][r] = drive[half][i];
            end
        end
        for (int i = 0; i < NETS; i++)
            drive[half][i] = drive[half][root_net[i]];

        // Charge of every net that floats now, or that an opening share frees.
        // A net held at a reference or VCM has no weight on any sample, so its
        // columns past the first are skipped. The nets that tracked the input
        // (tap 16 with its pieces is one group) hold the input of this
        // instant, while every other net keeps the charge of the last event.
        for (int i = 0; i < NETS; i++) begin
            needed[i] = (drive[half][i] == FLOATING) || (old_root[i] == old_root[H]);
            if (!needed[i])
                continue;
            for (int c = 0; c < COLUMNS; c++)
                charge[i][c] = 0.0;
            for (int j = 0; j < NETS; j++) begin
                if (cap[half][i][j] == 0.0)
                    continue;
                if (old_drive[j] == FLOATING || old_drive[j] == AT_INPUT)
                    for (int c = 0; c < COLUMNS; c++)
                        charge[i][c] += cap[half][i][j] * voltage[half][j][c];
                else
                    charge[i][0] += cap[half][i][j] * voltage[half][j][0];
            end
            if (old_drive[i] == AT_INPUT)
                for (int j = 0; j < NETS; j++)
                    if (old_drive[j] == AT_INPUT)
                        for (int c = 0; c < COLUMNS; c++)
                            charge[i][c] += cap[half][i][j] *
                                            (input_now[half][c] - voltage[half][j][c]);

            // The closed split switches' channels hold charge on tap 16
            if (i == TAP0 + 23 && split_before)
                for (int c = 0; c < COLUMNS; c++)
                    charge[i][c] += split_on * ((old_drive[i] == AT_INPUT) ?
                                                input_now[half][c] : voltage[half][i][c]);
        end

        // Open shares: the joined nets had moved the fraction 'completion' of
        // the way from their charges at the join, and the opening switch
        // injects q0 + q1 (v_H - vcm) into H
        for (int bank = 0; bank < 6; bank++) begin
            if (share_before[bank] && !share[bank]) begin
                for (int i = 0; i < NETS; i++)
                    if (old_root[i] == old_root[H])
                        for (int c = 0; c < COLUMNS; c++)
                            charge[i][c] = share_start[half][i][c] +
                                           completion * (charge[i][c] - share_start[half][i][c]);
                charge[H][0] += inject_q0 + inject_q1 * (voltage[half][H][0] - vcm);
                for (int c = 1; c < COLUMNS; c++)
                    charge[H][c] += inject_q1 * voltage[half][H][c];
            end
        end

        // Keep the charge at a share's start
        for (int bank = 0; bank < 6; bank++)
            if (share[bank] && !share_before[bank])
                for (int i = 0; i < NETS; i++)
                    if (root_net[i] == root_net[H])
                        for (int c = 0; c < COLUMNS; c++)
                            share_start[half][i][c] = charge[i][c];

        // Set the driven nets
        for (int i = 0; i < NETS; i++) begin
            code = drive[half][i];
            if (code == AT_INPUT)
                for (int c = 0; c < COLUMNS; c++)
                    voltage[half][i][c] = input_now[half][c];
            else if (code != FLOATING)
                for (int c = 0; c < COLUMNS; c++)
                    voltage[half][i][c] = (c == 0) ? drive_level(code) : 0.0;
        end

        // Number the floating groups
        groups = 0;
        for (int i = 0; i < NETS; i++)
            index[i] = -1;
        for (int i = 0; i < NETS; i++)
            if (drive[half][i] == FLOATING && root_net[i] == i) begin
                index[i] = groups;
                groups++;
            end
        for (int i = 0; i < NETS; i++)
            if (drive[half][i] == FLOATING)
                index[i] = index[root_net[i]];

        // Charge of each group against its own and the driven voltages
        for (int g = 0; g < groups; g++) begin
            for (int k = 0; k < groups; k++)
                system[g][k] = 0.0;
            for (int c = 0; c < COLUMNS; c++)
                right[g][c] = 0.0;
        end
        for (int i = 0; i < NETS; i++) begin
            if (index[i] < 0)
                continue;
            for (int c = 0; c < COLUMNS; c++)
                right[index[i]][c] += charge[i][c];
            if (i == TAP0 + 23 && split)
                system[index[i]][index[i]] += split_on;
            for (int j = 0; j < NETS; j++) begin
                if (cap[half][i][j] == 0.0)
                    continue;
                if (index[j] >= 0)
                    system[index[i]][index[j]] += cap[half][i][j];
                else if (drive[half][j] == AT_INPUT)
                    for (int c = 0; c < COLUMNS; c++)
                        right[index[i]][c] -= cap[half][i][j] * voltage[half][j][c];
                else
                    right[index[i]][0] -= cap[half][i][j] * voltage[half][j][0];
            end
        end

        // Solve by elimination with partial pivoting
        for (int g = 0; g < groups; g++) begin
            pivot = g;
            for (int k = g + 1; k < groups; k++)
                if ((system[k][g] < 0 ? -system[k][g] : system[k][g]) >
                    (system[pivot][g] < 0 ? -system[pivot][g] : system[pivot][g]))
                    pivot = k;
            if ((system[pivot][g] < 0 ? -system[pivot][g] : system[pivot][g]) < 1e-9)
                $fatal(1, "model: a floating group has no capacitance to a driven net");
            if (pivot != g) begin
                for (int k = 0; k < groups; k++) begin
                    held = system[g][k];
                    system[g][k] = system[pivot][k];
                    system[pivot][k] = held;
                end
                for (int c = 0; c < COLUMNS; c++) begin
                    held = right[g][c];
                    right[g][c] = right[pivot][c];
                    right[pivot][c] = held;
                end
            end
            for (int k = g + 1; k < groups; k++) begin
                factor = system[k][g] / system[g][g];
                if (factor == 0.0)
                    continue;
                for (int m = g; m < groups; m++)
                    system[k][m] -= factor * system[g][m];
                for (int c = 0; c < COLUMNS; c++)
                    right[k][c] -= factor * right[g][c];
            end
        end
        for (int g = groups - 1; g >= 0; g--)
            for (int c = 0; c < COLUMNS; c++) begin
                level = right[g][c];
                for (int k = g + 1; k < groups; k++)
                    level -= system[g][k] * right[k][c];
                right[g][c] = level / system[g][g];
            end

        // Floating nets take their group's voltage
        for (int i = 0; i < NETS; i++)
            if (index[i] >= 0)
                for (int c = 0; c < COLUMNS; c++)
                    voltage[half][i][c] = right[index[i]][c];
    endtask

    // Apply the present switch states to both halves
    task automatic apply_switches();
        if (SAMPLES == 0) begin
            input_now[0][0] = vinp;
            input_now[1][0] = vinn;
        end else begin
            for (int c = 0; c < COLUMNS; c++) begin
                input_now[0][c] = (c == 0) ? vcm : ((c == sample_column) ? 0.5 : 0.0);
                input_now[1][c] = (c == 0) ? vcm : ((c == sample_column) ? -0.5 : 0.0);
            end
        end
        step_half(0);
        step_half(1);
        share_before = share;
        split_before = split;
    endtask

    // Differential voltage on CMP, column by column
    function automatic real cmp_difference(input int column);
        return voltage[0][CMP][column] - voltage[1][CMP][column];
    endfunction

    // Comparator: a bit is 1 when CMP_P is below CMP_N by more than the
    // flip level of the trim code, the part's offset and the noise
    // The trim is ratio-defined, so its steps are taken as equal between the
    // measured zero and end codes of each sign
    function automatic real flip_level(input logic [4:0] code, input logic half_step);
        int sign;
        real level;
        sign = code[4];
        level = flip_zero[sign] + real'(code[3:0]) * (flip_end[sign] - flip_zero[sign]) / 15.0;
        if (half_step)
            level += calh_flip[sign] - flip_zero[sign];
        return level + offset;
    endfunction

    function automatic logic decide(input real difference, input logic [4:0] code,
                                    input logic half_step);
        real noise;
        noise = noise_on ? noise_rms * 1e-6 * real'($dist_normal(noise_seed, 0, 1000000)) : 0.0;
        return (difference + noise < flip_level(code, half_step));
    endfunction

    // Switch events: apply once the sequencer's outputs have settled after a
    // clock edge or reset, as the drivers' break-before-make delay does
    logic [121:0] switches;
    assign switches = {samp, park, park_s, up, dn, share, track, conn, split, cmprst, cmp_en};

    initial dec = 1'b0;

    if (SAMPLES == 0) begin : clocked
        always @(switches) begin
            #0.1;
            if (loaded)
                apply_switches();
        end

        // Decide at the rising edge of the comparator clock, before the
        // switches of that edge move
        always @(posedge clk)
            if (cmp_en && loaded)
                dec <= decide(cmp_difference(0), trim_reg, calh);
    end

endmodule
