// Band-select testbench
`timescale 1ns/1ps

`include "tt.svh"
`include "ss_cold.svh"
`include "ff_hot.svh"
`include "ss_hot.svh"
`include "ff_cold.svh"

`ifdef VERILATOR
`define SIMULATOR "verilator"
`elsif __ICARUS__
`define SIMULATOR "icarus"
`else
`define SIMULATOR "unknown"
`endif

// One model and one band-select block for each corner's parameter set
`define LANE(index, name, params) \
    real vtune_``name; \
    real f_hz_``name, swing_``name, isupply_``name; \
    insphase_model #(params, `DIVIDER_ONLY) model_``name ( \
        .en(en), .code(code[index]), .vtune(vtune_``name), \
        .lo_i(lo_i[index]), .lo_q(lo_q[index]), .lo_div(lo_div[index]), \
        .f_hz(f_hz_``name), .swing_mvpp(swing_``name), .isupply_ma(isupply_``name)); \
    bandsel #( \
        .WINDOW_CYCLES(WINDOW_CYCLES), .TUNE_SETTLE_CYCLES(TUNE_SETTLE_CYCLES), \
        .CODE_SETTLE_CYCLES(CODE_SETTLE_CYCLES), .MARGIN_NUM(MARGIN_NUM), .MARGIN_SHIFT(MARGIN_SHIFT) \
    ) select_``name ( \
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .lo_div(lo_div[index]), \
        .target_count(target_count), .code(code[index]), .tune_min(tune_min[index]), \
        .busy(busy[index]), .done(done[index])); \
    always @* vtune_``name = tune_min[index] ? MIN_TUNE_V : model_``name.VDD / 2.0; \
    always @(code[index]) code_changed[index] = $realtime; \
    always @(posedge tune_min[index]) tune_asked[index] = $realtime; \
    always @(posedge select_``name.window) window_opened(index); \
    always @(negedge select_``name.window) window_closed(index);

module bandsel_tb;

    localparam int LANES = 5;
    localparam int TARGETS = 17;
    localparam real F_LOW_HZ = 2.40e9;
    localparam real F_HIGH_HZ = 2.48e9;
    localparam real REF_PERIOD_NS = 25.0;
    localparam real MIN_TUNE_V = 0.2;

    localparam int WINDOW_CYCLES = 4096;
    localparam int TUNE_SETTLE_CYCLES = 400;
    localparam int CODE_SETTLE_CYCLES = 8;
    localparam int MARGIN_NUM = 5;
    localparam int MARGIN_SHIFT = 10;
    localparam int COUNT_WIDTH = $clog2(WINDOW_CYCLES) + 2;
    localparam real WINDOW_S = WINDOW_CYCLES * REF_PERIOD_NS * 1e-9;

    // Least waits that the model needs: the code settling time and vtune reaching minimum tune
    localparam real CODE_SETTLE_NS = 26.3;
    localparam real TUNE_SETTLE_NS = 10000.0;

    localparam int SEARCH_LIMIT_CYCLES = 2 * (TUNE_SETTLE_CYCLES + 4 * (WINDOW_CYCLES + CODE_SETTLE_CYCLES + 20));

    logic                   clk_ref = 1'b0;
    logic                   rst_n = 1'b1;
    logic                   start = 1'b0;
    logic                   en = 1'b0;
    logic [COUNT_WIDTH-1:0] target_count = '0;

    logic [3:0] code     [LANES];
    logic       tune_min [LANES];
    logic       busy     [LANES];
    logic       done     [LANES];
    logic       lo_div   [LANES];
    logic       lo_i     [LANES];
    logic       lo_q     [LANES];

    real code_changed [LANES];
    real tune_asked   [LANES];
    real window_start [LANES];
    bit  window_open  [LANES];
    int  failures = 0;

    string lane_name [LANES] = '{"tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"};

    always #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;

    `LANE(0, tt, `INSPHASE_PARAMS_TT)
    `LANE(1, ss_cold, `INSPHASE_PARAMS_SS_COLD)
    `LANE(2, ff_hot, `INSPHASE_PARAMS_FF_HOT)
    `LANE(3, ss_hot, `INSPHASE_PARAMS_SS_HOT)
    `LANE(4, ff_cold, `INSPHASE_PARAMS_FF_COLD)

    function automatic real model_freq(int lane, logic [3:0] c, real v);
        case (lane)
            0: return model_tt.freq_hz(c, v);
            1: return model_ss_cold.freq_hz(c, v);
            2: return model_ff_hot.freq_hz(c, v);
            3: return model_ss_hot.freq_hz(c, v);
            default: return model_ff_cold.freq_hz(c, v);
        endcase
    endfunction

    function automatic real model_vdd(int lane);
        case (lane)
            0: return model_tt.VDD;
            1: return model_ss_cold.VDD;
            2: return model_ff_hot.VDD;
            3: return model_ss_hot.VDD;
            default: return model_ff_cold.VDD;
        endcase
    endfunction

    function automatic void fail(string message);
        failures++;
        $display("FAIL %s", message);
    endfunction

    // Check the waits ahead of each window, and that the code and tune hold during it
    function automatic void window_opened(int lane);
        real now;
        now = $realtime;
        window_start[lane] = now;
        window_open[lane] = 1'b1;
        if (now - code_changed[lane] < CODE_SETTLE_NS)
            fail($sformatf("%s window opened %.1f ns after a code change", lane_name[lane], now - code_changed[lane]));
        if (!tune_min[lane] || now - tune_asked[lane] < TUNE_SETTLE_NS)
            fail($sformatf("%s window opened %.1f ns after minimum tune was asked", lane_name[lane], now - tune_asked[lane]));
    endfunction

    function automatic void window_closed(int lane);
        if (!window_open[lane]) return;
        window_open[lane] = 1'b0;
        if (code_changed[lane] > window_start[lane])
            fail($sformatf("%s code changed inside the window", lane_name[lane]));
        if (!tune_min[lane] || tune_asked[lane] > window_start[lane])
            fail($sformatf("%s minimum tune dropped inside the window", lane_name[lane]));
    endfunction

    function automatic bit all_done();
        for (int lane = 0; lane < LANES; lane++)
            if (done[lane] !== 1'b1) return 1'b0;
        return 1'b1;
    endfunction

    // Count output bits that are X or Z
    function automatic int unknown_bits();
        int unknown = 0;
        for (int lane = 0; lane < LANES; lane++) begin
            for (int b = 0; b < 4; b++)
                if ($isunknown(code[lane][b])) unknown++;
            if ($isunknown(tune_min[lane])) unknown++;
            if ($isunknown(busy[lane])) unknown++;
            if ($isunknown(done[lane])) unknown++;
        end
        return unknown;
    endfunction

    // Judge one lane's search against the model
    function automatic void check_search(int lane, real f_target);
        int  threshold;
        real counts [16];
        bit  may_pass [16];
        bit  may_fail [16];
        int  expected;
        int  chosen;
        bit  accepted;
        real f_top;
        real f_bottom;
        bit  reaches;
        string verdict;

        threshold = int'(target_count) + ((int'(target_count) * MARGIN_NUM) >> MARGIN_SHIFT);
        expected = 0;
        for (int c = 0; c < 16; c++) begin
            counts[c] = model_freq(lane, 4'(c), MIN_TUNE_V) / 32.0 * WINDOW_S;
            may_pass[c] = counts[c] > threshold - 1.0;
            may_fail[c] = counts[c] < threshold + 1.0;
            if (counts[c] >= threshold) expected = c;
        end

        chosen = int'(code[lane]);
        accepted = (chosen == 0 || may_pass[chosen]) && (chosen == 15 || may_fail[chosen + 1]);
        f_top = model_freq(lane, code[lane], MIN_TUNE_V);
        f_bottom = model_freq(lane, code[lane], model_vdd(lane) - MIN_TUNE_V);
        reaches = f_bottom <= f_target && f_target <= f_top;
        verdict = (accepted && reaches) ? "ok" : "missed";

        $display("search %-7s target %.4f GHz count %0d threshold %0d code %0d expected %0d tune %.4f to %.4f GHz %s",
                 lane_name[lane], f_target / 1e9, target_count, threshold, chosen, expected,
                 f_bottom / 1e9, f_top / 1e9, verdict);
        if (!accepted)
            fail($sformatf("%s target %.4f GHz chose code %0d, the model calls for %0d", lane_name[lane], f_target / 1e9, chosen, expected));
        if (!reaches)
            fail($sformatf("%s target %.4f GHz out of fine-tune reach of code %0d", lane_name[lane], f_target / 1e9, chosen));
        if (tune_min[lane] !== 1'b0 || busy[lane] !== 1'b0)
            fail($sformatf("%s tune_min or busy still asserted after done", lane_name[lane]));
    endfunction

    // Check the margin at the lowest target against an eighth of the largest step
    function automatic void check_margin(int lane);
        int  low_count;
        real margin_hz;
        real step_hz;
        real largest_hz = 0.0;
        int  largest_code = 0;

        low_count = $rtoi(F_LOW_HZ / 32.0 * WINDOW_S + 0.5);
        margin_hz = ((low_count * MARGIN_NUM) >> MARGIN_SHIFT) * 32.0 / WINDOW_S;
        for (int c = 0; c < 15; c++) begin
            step_hz = model_freq(lane, 4'(c), MIN_TUNE_V) - model_freq(lane, 4'(c + 1), MIN_TUNE_V);
            if (step_hz > largest_hz) begin
                largest_hz = step_hz;
                largest_code = c;
            end
        end
        $display("margin %-7s %.3f MHz, largest step %.3f MHz from code %0d, %.3f of it",
                 lane_name[lane], margin_hz / 1e6, largest_hz / 1e6, largest_code, margin_hz / largest_hz);
        if (margin_hz < largest_hz / 8.0)
            fail($sformatf("%s margin %.3f MHz is under an eighth of the largest step", lane_name[lane], margin_hz / 1e6));
    endfunction

    initial begin
        real f_target;
        real started;
        real search_ns;
        real longest_ns;
        int  unknown;
        int  searches;
        int  cycles;

        $display("simulator = %s", `SIMULATOR);
        for (int lane = 0; lane < LANES; lane++) begin
            code_changed[lane] = 0.0;
            tune_asked[lane] = 0.0;
            window_start[lane] = 0.0;
            window_open[lane] = 1'b0;
        end

        // Assert reset with clk_ref running and release it between clock edges, then enable
        // the models, so that no model runs while its code is still unknown (Icarus would
        // read an unknown code and Verilator a zero, and their LO phases would differ)
        #(200.0);
        rst_n = 1'b0;
        #(200.0);
        @(negedge clk_ref);
        rst_n = 1'b1;
        en = 1'b1;

        // Count unknown outputs over the cycles before the first start
        unknown = 0;
        repeat (20) begin
            @(posedge clk_ref);
            #(1.0);
            if (unknown_bits() > unknown) unknown = unknown_bits();
        end
        $display("unknown_outputs = %0d", unknown);

        for (int lane = 0; lane < LANES; lane++)
            check_margin(lane);

        // Search for each target on every lane at once
        longest_ns = 0.0;
        searches = 0;
        for (int t = 0; t < TARGETS; t++) begin
            f_target = F_LOW_HZ + (F_HIGH_HZ - F_LOW_HZ) * t / (TARGETS - 1);
            @(negedge clk_ref);
            target_count = COUNT_WIDTH'($rtoi(f_target / 32.0 * WINDOW_S + 0.5));
            start = 1'b1;
            started = $realtime;
            @(negedge clk_ref);
            start = 1'b0;

            cycles = 0;
            while (!all_done() && cycles < SEARCH_LIMIT_CYCLES) begin
                @(posedge clk_ref);
                cycles++;
            end
            search_ns = $realtime - started;
            if (search_ns > longest_ns) longest_ns = search_ns;

            for (int lane = 0; lane < LANES; lane++) begin
                if (done[lane] !== 1'b1) begin
                    $display("search %-7s target %.4f GHz count %0d not finished", lane_name[lane], f_target / 1e9, target_count);
                    fail($sformatf("%s target %.4f GHz did not finish in %0d cycles", lane_name[lane], f_target / 1e9, cycles));
                end else begin
                    check_search(lane, f_target);
                end
                searches++;
            end
        end

        $display("searches = %0d", searches);
        $display("search_us = %.3f", longest_ns / 1000.0);
        $display("failures = %0d", failures);
        $display("bandsel testbench finished");
        $finish;
    end

endmodule
