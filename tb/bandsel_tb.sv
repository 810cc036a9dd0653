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
        .CODE_SETTLE_CYCLES(CODE_SETTLE_CYCLES), .MARGIN_NUM(MARGIN_NUM), .MARGIN_SHIFT(MARGIN_SHIFT), \
        .LO_TIMEOUT_CYCLES(LO_TIMEOUT_CYCLES) \
    ) select_``name ( \
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .lo_div(lo_div[index] & lo_on), \
        .target_count(target_count[index]), .code(code[index]), .tune_min(tune_min[index]), \
        .busy(busy[index]), .done(done[index]), .lo_dead(lo_dead[index]), .out_of_band(out_of_band[index])); \
    always @* vtune_``name = tune_min[index] ? MIN_TUNE_V : model_``name.VDD / 2.0; \
    always @(code[index]) code_changed[index] = $realtime; \
    always @(posedge tune_min[index]) tune_asked[index] = $realtime; \
    always @(posedge done[index]) done_at[index] = $realtime; \
    always @(posedge select_``name.window) window_opened(index); \
    always @(negedge select_``name.window) #(0.001) window_closed(index);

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
    localparam int LO_TIMEOUT_CYCLES = 32;
    localparam int COUNT_WIDTH = $clog2(WINDOW_CYCLES) + 2;
    localparam real WINDOW_S = WINDOW_CYCLES * REF_PERIOD_NS * 1e-9;

    // Least waits that the model needs: the code settling time and vtune reaching minimum tune
    localparam real CODE_SETTLE_NS = 26.3;
    localparam real TUNE_SETTLE_NS = 10000.0;

    localparam int SEARCH_LIMIT_CYCLES = 2 * (TUNE_SETTLE_CYCLES + 5 * (WINDOW_CYCLES + CODE_SETTLE_CYCLES + 20));

    // Latest end of a search after lo_div stops, with the synchronisers
    localparam int DEAD_LIMIT_CYCLES = LO_TIMEOUT_CYCLES + 8;

    // Targets outside each corner's band, as a share of its ends at minimum tune
    localparam real OUTSIDE_SHARE = 0.05;

    // Simulated time after which the testbench gives up, ahead of its summary lines
    localparam real TIME_LIMIT_NS = 30.0e6;

    logic                   clk_ref = 1'b0;
    logic                   rst_n = 1'b1;
    logic                   start = 1'b0;
    logic                   en = 1'b0;
    logic                   lo_on = 1'b1;
    logic [COUNT_WIDTH-1:0] target_count [LANES];

    logic [3:0] code        [LANES];
    logic       tune_min    [LANES];
    logic       busy        [LANES];
    logic       done        [LANES];
    logic       lo_dead     [LANES];
    logic       out_of_band [LANES];
    logic       lo_div      [LANES];
    logic       lo_i        [LANES];
    logic       lo_q        [LANES];

    real code_changed [LANES];
    real tune_asked   [LANES];
    real window_start [LANES];
    real done_at      [LANES];
    bit  window_open  [LANES];
    int  failures = 0;

    string lane_name [LANES] = '{"tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"};

    always #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;

    // Stop a testbench that hangs, leaving its log without the summary
    initial begin
        #(TIME_LIMIT_NS);
        fail("testbench ran past its time limit");
        $finish;
    end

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

    // A window cut short by a fault or by reset, with busy already low, has no count to judge
    function automatic void window_closed(int lane);
        if (!window_open[lane]) return;
        window_open[lane] = 1'b0;
        if (busy[lane] !== 1'b1) return;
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

    function automatic bit any_busy();
        for (int lane = 0; lane < LANES; lane++)
            if (busy[lane] !== 1'b0) return 1'b1;
        return 1'b0;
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
            if ($isunknown(lo_dead[lane])) unknown++;
            if ($isunknown(out_of_band[lane])) unknown++;
        end
        return unknown;
    endfunction

    function automatic int threshold_for(int count);
        return count + ((count * MARGIN_NUM) >> MARGIN_SHIFT);
    endfunction

    // Model count of each code at minimum tune
    function automatic real code_count(int lane, int c);
        return model_freq(lane, 4'(c), MIN_TUNE_V) / 32.0 * WINDOW_S;
    endfunction

    // Largest code whose count reaches the threshold
    function automatic int expected_code(int lane, int threshold);
        int expected = 0;
        for (int c = 0; c < 16; c++)
            if (code_count(lane, c) >= threshold) expected = c;
        return expected;
    endfunction

    // Whether the model allows the chosen code, within one count either way
    function automatic bit code_accepted(int lane, int threshold, int chosen);
        return (chosen == 0 || code_count(lane, chosen) > threshold - 1.0) &&
               (chosen == 15 || code_count(lane, chosen + 1) < threshold + 1.0);
    endfunction

    // Whether fine tune reaches the target from the code
    function automatic bit target_reached(int lane, logic [3:0] c, real f_target);
        return model_freq(lane, c, model_vdd(lane) - MIN_TUNE_V) <= f_target && f_target <= model_freq(lane, c, MIN_TUNE_V);
    endfunction

    // Judge one lane's search against the model
    function automatic void check_search(int lane, real f_target);
        int  threshold;
        int  expected;
        int  chosen;
        bit  accepted;
        real f_top;
        real f_bottom;
        bit  reaches;
        bit  flagged;
        string verdict;

        threshold = threshold_for(int'(target_count[lane]));
        chosen = int'(code[lane]);
        expected = expected_code(lane, threshold);
        accepted = code_accepted(lane, threshold, chosen);
        reaches = target_reached(lane, code[lane], f_target);
        f_top = model_freq(lane, code[lane], MIN_TUNE_V);
        f_bottom = model_freq(lane, code[lane], model_vdd(lane) - MIN_TUNE_V);
        flagged = lo_dead[lane] !== 1'b0 || out_of_band[lane] !== 1'b0;
        verdict = (accepted && reaches && !flagged) ? "ok" : "missed";

        $display("search %-7s target %.4f GHz count %0d threshold %0d code %0d expected %0d tune %.4f to %.4f GHz %s",
                 lane_name[lane], f_target / 1e9, target_count[lane], threshold, chosen, expected,
                 f_bottom / 1e9, f_top / 1e9, verdict);
        if (!accepted)
            fail($sformatf("%s target %.4f GHz chose code %0d, the model calls for %0d", lane_name[lane], f_target / 1e9, chosen, expected));
        if (!reaches)
            fail($sformatf("%s target %.4f GHz out of fine-tune reach of code %0d", lane_name[lane], f_target / 1e9, chosen));
        if (tune_min[lane] !== 1'b0 || busy[lane] !== 1'b0)
            fail($sformatf("%s tune_min or busy still asserted after done", lane_name[lane]));
        if (flagged)
            fail($sformatf("%s target %.4f GHz raised lo_dead %0d out_of_band %0d", lane_name[lane], f_target / 1e9,
                           lo_dead[lane], out_of_band[lane]));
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

    // Print one case's outputs on a lane and fail each that differs from what the case expects.
    // A negative want_code leaves the code to the caller.
    function automatic void check_case(string name, int lane, int want_code, bit want_done, bit want_dead, bit want_out);
        int    wrong = 0;
        string verdict;

        if (want_code >= 0 && code[lane] !== 4'(want_code)) begin
            fail($sformatf("%s %s code is %0d, expected %0d", name, lane_name[lane], code[lane], want_code));
            wrong++;
        end
        if (done[lane] !== want_done) begin
            fail($sformatf("%s %s done is %0d, expected %0d", name, lane_name[lane], done[lane], want_done));
            wrong++;
        end
        if (busy[lane] !== 1'b0 || tune_min[lane] !== 1'b0) begin
            fail($sformatf("%s %s busy %0d tune_min %0d, expected both low", name, lane_name[lane], busy[lane], tune_min[lane]));
            wrong++;
        end
        if (lo_dead[lane] !== want_dead) begin
            fail($sformatf("%s %s lo_dead is %0d, expected %0d", name, lane_name[lane], lo_dead[lane], want_dead));
            wrong++;
        end
        if (out_of_band[lane] !== want_out) begin
            fail($sformatf("%s %s out_of_band is %0d, expected %0d", name, lane_name[lane], out_of_band[lane], want_out));
            wrong++;
        end
        verdict = (wrong == 0) ? "ok" : "missed";
        $display("case %-18s %-7s code %0d done %0d busy %0d tune_min %0d lo_dead %0d out_of_band %0d %s",
                 name, lane_name[lane], code[lane], done[lane], busy[lane], tune_min[lane], lo_dead[lane],
                 out_of_band[lane], verdict);
    endfunction

    // Fail each lane that ended later than the limit after the given time
    function automatic void check_end(string name, real since, int limit_cycles);
        for (int lane = 0; lane < LANES; lane++)
            if (done[lane] === 1'b1 && done_at[lane] - since > limit_cycles * REF_PERIOD_NS)
                fail($sformatf("%s %s ended %.3f us after the limit of %0d cycles", name, lane_name[lane],
                               (done_at[lane] - since - limit_cycles * REF_PERIOD_NS) / 1000.0, limit_cycles));
    endfunction

    // Latest end over the lanes from the given time, a lane still running counting as now
    function automatic real last_end(real since);
        real latest = 0.0;
        real ended;
        for (int lane = 0; lane < LANES; lane++) begin
            ended = (done[lane] === 1'b1) ? done_at[lane] : $realtime;
            if (ended - since > latest) latest = ended - since;
        end
        return latest;
    endfunction

    function automatic void set_targets(real f_hz);
        for (int lane = 0; lane < LANES; lane++)
            target_count[lane] = COUNT_WIDTH'($rtoi(f_hz / 32.0 * WINDOW_S + 0.5));
    endfunction

    // Raise start for one cycle between clock edges, and return when it rose
    task automatic pulse_start(output real started);
        @(negedge clk_ref);
        start = 1'b1;
        started = $realtime;
        @(negedge clk_ref);
        start = 1'b0;
    endtask

    // Wait until every lane is done or the limit passes
    task automatic wait_done(int limit_cycles);
        int cycles = 0;
        while (!all_done() && cycles < limit_cycles) begin
            @(posedge clk_ref);
            cycles++;
        end
        #(1.0);
    endtask

    // Wait until no lane is busy, and reset the lanes that are still busy at the limit
    task automatic wait_idle(string name, int limit_cycles);
        int cycles = 0;
        bit stuck;
        while (any_busy() && cycles < limit_cycles) begin
            @(posedge clk_ref);
            cycles++;
        end
        #(1.0);
        stuck = any_busy();
        for (int lane = 0; lane < LANES; lane++)
            if (busy[lane] !== 1'b0)
                fail($sformatf("%s %s still busy before the case, reset", name, lane_name[lane]));
        if (stuck) begin
            @(negedge clk_ref);
            rst_n = 1'b0;
            repeat (2) @(negedge clk_ref);
            rst_n = 1'b1;
            repeat (4) @(negedge clk_ref);
        end
    endtask

    // Wait for the next window of the tt lane to close, and return 1 ns after it closed
    task automatic wait_window_closed(int limit_cycles, output bit closed);
        int  cycles = 0;
        bit  opened = 1'b0;
        closed = 1'b0;
        while (!closed && cycles < limit_cycles) begin
            @(posedge clk_ref);
            #(1.0);
            cycles++;
            if (select_tt.window === 1'b1) opened = 1'b1;
            else if (opened) closed = 1'b1;
        end
    endtask

    // Wait until the tt lane opens a window or every lane is done, and return 1 ns after
    task automatic wait_window_or_done(int limit_cycles, output bit opened);
        int cycles = 0;
        opened = 1'b0;
        while (!opened && !all_done() && cycles < limit_cycles) begin
            @(posedge clk_ref);
            #(1.0);
            cycles++;
            if (select_tt.window === 1'b1) opened = 1'b1;
        end
    endtask

    // Wait for a search on a stopped LO to end, check that every lane flagged it within the
    // limit after since, and return the latest end
    task automatic expect_dead(string name, real since, int limit_cycles, inout int cases,
                               output real latest);
        wait_done(SEARCH_LIMIT_CYCLES);
        check_end(name, since, limit_cycles);
        latest = last_end(since);
        for (int lane = 0; lane < LANES; lane++) begin
            check_case(name, lane, 8, 1'b1, 1'b1, 1'b0);
            cases++;
        end
    endtask

    // Check a search that must end as a good one: the model's code, done and no flag
    function automatic void check_good(string name, int lane, real f_target);
        int threshold;
        threshold = threshold_for(int'(target_count[lane]));
        if (!code_accepted(lane, threshold, int'(code[lane])) || !target_reached(lane, code[lane], f_target))
            fail($sformatf("%s %s chose code %0d, the model calls for %0d", name, lane_name[lane], code[lane],
                           expected_code(lane, threshold)));
        check_case(name, lane, -1, 1'b1, 1'b0, 1'b0);
    endfunction

    initial begin
        real f_target;
        real started;
        real search_ns;
        real longest_ns;
        real code_0_ns;
        real dead_ns;
        real ended;
        real stopped;
        real ignored_f;
        int  unknown;
        int  searches;
        int  cases;
        int  cycles;
        bit  closed;
        bit  opened;

        $display("simulator = %s", `SIMULATOR);
        for (int lane = 0; lane < LANES; lane++) begin
            code_changed[lane] = 0.0;
            tune_asked[lane] = 0.0;
            window_start[lane] = 0.0;
            window_open[lane] = 1'b0;
            done_at[lane] = 0.0;
            target_count[lane] = '0;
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
            set_targets(f_target);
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
                    $display("search %-7s target %.4f GHz count %0d not finished", lane_name[lane], f_target / 1e9, target_count[lane]);
                    fail($sformatf("%s target %.4f GHz did not finish in %0d cycles", lane_name[lane], f_target / 1e9, cycles));
                end else begin
                    check_search(lane, f_target);
                end
                searches++;
            end
        end

        // Fault cases, after the targets so that those run as before
        f_target = (F_LOW_HZ + F_HIGH_HZ) / 2.0;
        cases = 0;

        // Target below each corner's band: code 15 still passes
        for (int lane = 0; lane < LANES; lane++)
            target_count[lane] = COUNT_WIDTH'($rtoi((1.0 - OUTSIDE_SHARE) * model_freq(lane, 4'd15, MIN_TUNE_V) / 32.0 * WINDOW_S + 0.5));
        pulse_start(started);
        wait_done(SEARCH_LIMIT_CYCLES);
        for (int lane = 0; lane < LANES; lane++) begin
            check_case("below_band", lane, 15, 1'b1, 1'b0, 1'b1);
            cases++;
        end

        // Target above each corner's band: code 0 fails its own trial
        wait_idle("above_band", SEARCH_LIMIT_CYCLES);
        for (int lane = 0; lane < LANES; lane++)
            target_count[lane] = COUNT_WIDTH'($rtoi((1.0 + OUTSIDE_SHARE) * model_freq(lane, 4'd0, MIN_TUNE_V) / 32.0 * WINDOW_S + 0.5));
        pulse_start(started);
        wait_done(SEARCH_LIMIT_CYCLES);
        code_0_ns = last_end(started);
        for (int lane = 0; lane < LANES; lane++) begin
            check_case("above_band", lane, 0, 1'b1, 1'b0, 1'b1);
            cases++;
        end

        // Start again while busy, with a target above the band that a restart would take up.
        // The search must keep its first target and end in the time of any other.
        wait_idle("start_while_busy", SEARCH_LIMIT_CYCLES);
        set_targets(f_target);
        pulse_start(started);
        #(200000.0);
        ignored_f = 0.0;
        for (int lane = 0; lane < LANES; lane++)
            if ((1.0 + OUTSIDE_SHARE) * model_freq(lane, 4'd0, MIN_TUNE_V) > ignored_f)
                ignored_f = (1.0 + OUTSIDE_SHARE) * model_freq(lane, 4'd0, MIN_TUNE_V);
        @(negedge clk_ref);
        set_targets(ignored_f);
        start = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        set_targets(f_target);
        wait_done(SEARCH_LIMIT_CYCLES);
        for (int lane = 0; lane < LANES; lane++) begin
            if (done[lane] === 1'b1 && done_at[lane] - started > longest_ns + 4 * REF_PERIOD_NS)
                fail($sformatf("start_while_busy %s took %.3f us, a search takes %.3f us", lane_name[lane],
                               (done_at[lane] - started) / 1000.0, longest_ns / 1000.0));
            check_good("start_while_busy", lane, f_target);
            cases++;
        end

        // lo_div stopping 20 us into a search, in the first window
        wait_idle("lo_stopped_early", SEARCH_LIMIT_CYCLES);
        pulse_start(started);
        #(20000.0);
        lo_on = 1'b0;
        stopped = $realtime;
        expect_dead("lo_stopped_early", stopped, DEAD_LIMIT_CYCLES, cases, dead_ns);

        // lo_div stopping in the second window, when the code under trial is no longer 8
        lo_on = 1'b1;
        wait_idle("lo_stopped", SEARCH_LIMIT_CYCLES);
        pulse_start(started);
        #(130000.0);
        lo_on = 1'b0;
        stopped = $realtime;
        expect_dead("lo_stopped", stopped, DEAD_LIMIT_CYCLES, cases, ended);
        if (ended > dead_ns) dead_ns = ended;

        // lo_div stopping as the first window closes, so that the drain waits for it
        lo_on = 1'b1;
        wait_idle("lo_stopped_drain", SEARCH_LIMIT_CYCLES);
        pulse_start(started);
        wait_window_closed(SEARCH_LIMIT_CYCLES, closed);
        if (!closed) fail("lo_stopped_drain tt window did not close");
        lo_on = 1'b0;
        stopped = $realtime;
        expect_dead("lo_stopped_drain", stopped, DEAD_LIMIT_CYCLES, cases, ended);
        if (ended > dead_ns) dead_ns = ended;

        // A search started while lo_div is still stopped, with lo_div back a few cycles after
        // the first window would open. The search must end on the quiet LO before that window,
        // so that the count left by the stopped window never passes a trial.
        wait_idle("lo_back_in_window", SEARCH_LIMIT_CYCLES);
        pulse_start(started);
        wait_window_or_done(TUNE_SETTLE_CYCLES + DEAD_LIMIT_CYCLES, opened);
        repeat (5) @(posedge clk_ref);
        lo_on = 1'b1;
        expect_dead("lo_back_in_window", started, DEAD_LIMIT_CYCLES, cases, ended);

        // A search once lo_div runs again, which must clear lo_dead and count afresh
        lo_on = 1'b1;
        wait_idle("lo_restarted", SEARCH_LIMIT_CYCLES);
        pulse_start(started);
        wait_done(SEARCH_LIMIT_CYCLES);
        for (int lane = 0; lane < LANES; lane++) begin
            check_good("lo_restarted", lane, f_target);
            cases++;
        end

        // An LO that never starts, so the lo_div reset synchroniser is never released
        lo_on = 1'b0;
        wait_idle("lo_never_started", SEARCH_LIMIT_CYCLES);
        @(negedge clk_ref);
        rst_n = 1'b0;
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        pulse_start(started);
        expect_dead("lo_never_started", started, DEAD_LIMIT_CYCLES, cases, ended);

        // Reset asserted in the first window, between clock edges
        lo_on = 1'b1;
        wait_idle("reset_in_search", SEARCH_LIMIT_CYCLES);
        pulse_start(started);
        #(20000.0 + REF_PERIOD_NS / 4.0);
        rst_n = 1'b0;
        repeat (2) @(posedge clk_ref);
        #(1.0);
        for (int lane = 0; lane < LANES; lane++) begin
            check_case("reset_in_search", lane, 0, 1'b0, 1'b0, 1'b0);
            cases++;
        end
        @(negedge clk_ref);
        rst_n = 1'b1;

        // A whole search after that reset
        repeat (4) @(negedge clk_ref);
        pulse_start(started);
        wait_done(SEARCH_LIMIT_CYCLES);
        for (int lane = 0; lane < LANES; lane++) begin
            check_good("search_after_reset", lane, f_target);
            cases++;
        end

        $display("searches = %0d", searches);
        $display("cases = %0d", cases);
        $display("search_us = %.3f", longest_ns / 1000.0);
        $display("search_code_0_us = %.3f", code_0_ns / 1000.0);
        $display("lo_dead_us = %.3f", dead_ns / 1000.0);
        $display("failures = %0d", failures);
        $display("bandsel testbench finished");
        $finish;
    end

endmodule
