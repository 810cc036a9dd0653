// Band-select search

// The count crosses from lo_div to clk_ref by a handshake on levels. The window level
// is synchronised into the lo_div domain, where it gates the counter, and the counter's
// own running flag comes back through two flops. The flag falls one lo_div edge after
// the last increment, and the window does not rise again until the next trial, so the
// count is static when clk_ref samples it once the returned flag reads low.
//
// Activity on lo_div crosses as bit 3 of a free-running edge counter. The bit holds for eight
// lo_div edges, over four reference cycles anywhere in the band, so clk_ref sees every change.

module bandsel #(
    parameter int WINDOW_CYCLES = 4096,
    parameter int TUNE_SETTLE_CYCLES = 400,
    parameter int CODE_SETTLE_CYCLES = 8,
    parameter int MARGIN_NUM = 5,
    parameter int MARGIN_SHIFT = 10,
    parameter int LO_TIMEOUT_CYCLES = 32,
    parameter int COUNT_WIDTH = $clog2(WINDOW_CYCLES) + 2
) (
    input  logic                   clk_ref,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic                   lo_div,
    input  logic [COUNT_WIDTH-1:0] target_count,
    output logic [3:0]             code,
    output logic                   tune_min,
    output logic                   busy,
    output logic                   done,
    output logic                   lo_dead,
    output logic                   out_of_band
);

    localparam int TIMER_CYCLES = (WINDOW_CYCLES > TUNE_SETTLE_CYCLES) ? WINDOW_CYCLES : TUNE_SETTLE_CYCLES;
    localparam int TIMER_WIDTH = $clog2(TIMER_CYCLES + 1);
    localparam int QUIET_WIDTH = $clog2(LO_TIMEOUT_CYCLES + 1);
    localparam int PRODUCT_WIDTH = COUNT_WIDTH + $clog2(MARGIN_NUM + 1);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        OPEN,
        DRAIN,
        DECIDE
    } state_t;

    // Reset synchronisers
    logic [1:0] ref_reset_sync;
    logic [1:0] lo_reset_sync;
    logic       ref_rst_n;
    logic       lo_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) ref_reset_sync <= '0;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end

    // Hold the lo_div domain in reset whenever no search runs. A count left behind by an
    // LO that stopped inside a window must never carry into the next search.
    logic lo_arst_n;

    assign lo_arst_n = rst_n & busy;

    always_ff @(posedge lo_div or negedge lo_arst_n) begin
        if (!lo_arst_n) lo_reset_sync <= '0;
        else            lo_reset_sync <= {lo_reset_sync[0], 1'b1};
    end

    assign ref_rst_n = ref_reset_sync[1];
    assign lo_rst_n  = lo_reset_sync[1];

    // Counter and heartbeat in the lo_div domain
    logic                   window;
    logic [1:0]             window_sync;
    logic                   running;
    logic [COUNT_WIDTH-1:0] count;
    logic [3:0]             lo_edges;

    always_ff @(posedge lo_div or negedge lo_rst_n) begin
        if (!lo_rst_n) begin
            window_sync <= '0;
            running     <= 1'b0;
            count       <= '0;
            lo_edges    <= '0;
        end else begin
            window_sync <= {window_sync[0], window};
            running     <= window_sync[1];
            lo_edges    <= lo_edges + 1'b1;
            if (window_sync[1]) begin
                if (!running)    count <= COUNT_WIDTH'(1);
                else if (~&count) count <= count + 1'b1;
            end
        end
    end

    // Running flag and heartbeat back to clk_ref
    logic [1:0] running_sync;
    logic [2:0] heartbeat_sync;
    logic       running_ref;
    logic       heartbeat_seen;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            running_sync   <= '0;
            heartbeat_sync <= '0;
        end else begin
            running_sync   <= {running_sync[0], running};
            heartbeat_sync <= {heartbeat_sync[1:0], lo_edges[3]};
        end
    end

    assign running_ref    = running_sync[1];
    assign heartbeat_seen = heartbeat_sync[2] ^ heartbeat_sync[1];

    // Search state machine
    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [QUIET_WIDTH-1:0] quiet;
    logic [3:0]             trial_bit;
    logic [COUNT_WIDTH:0]   threshold;
    logic [COUNT_WIDTH-1:0] count_ref;
    logic                   seen;
    logic                   start_seen;
    logic                   pass;
    logic                   watching;
    logic                   lo_quiet;
    logic                   drain_stuck;
    logic                   lo_stopped;

    logic [PRODUCT_WIDTH-1:0] margin_product;
    logic [COUNT_WIDTH:0]     margin;

    // Margin above the target, a fixed share of target_count
    assign margin_product = PRODUCT_WIDTH'(target_count) * PRODUCT_WIDTH'(MARGIN_NUM);
    assign margin = (COUNT_WIDTH + 1)'(margin_product >> MARGIN_SHIFT);

    assign pass = seen && ({1'b0, count_ref} >= threshold);

    // Watchdog on lo_div for the whole search
    // The heartbeat changes at least every 6 reference cycles down to 2.0 GHz, below the band,
    // so 32 quiet cycles leave five times that and still end a dead search within 1% of a window.
    // An LO that never toggles holds the lo_div reset synchroniser, and so the heartbeat, in reset.
    // The settle waits are watched too, so that no window opens on an LO that has been quiet
    // for 32 cycles. DRAIN has its own limit of the same length, because a live lo_div lowers
    // the running flag within three edges.
    assign watching    = (state == SETTLE) || (state == OPEN) || (state == DRAIN);
    assign lo_quiet    = !heartbeat_seen && (quiet == QUIET_WIDTH'(LO_TIMEOUT_CYCLES - 1));
    assign drain_stuck = (state == DRAIN) && running_ref && (timer == '0);
    assign lo_stopped  = watching && (lo_quiet || drain_stuck);

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)                       quiet <= '0;
        else if (!watching || heartbeat_seen) quiet <= '0;
        else if (!lo_stopped)                 quiet <= quiet + 1'b1;
    end

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            trial_bit   <= '0;
            threshold   <= '0;
            count_ref   <= '0;
            seen        <= 1'b0;
            start_seen  <= 1'b0;
            window      <= 1'b0;
            code        <= '0;
            tune_min    <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            lo_dead     <= 1'b0;
            out_of_band <= 1'b0;
        end else if (lo_stopped) begin
            // End a search whose LO has stopped, back at the middle code
            start_seen <= start;
            window     <= 1'b0;
            code       <= 4'b1000;
            tune_min   <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b1;
            lo_dead    <= 1'b1;
            state      <= IDLE;
        end else begin
            start_seen <= start;

            case (state)
                // Start on a rising edge of start, at code 8 with minimum tune asked.
                // An edge while busy is not seen here, so it is ignored.
                IDLE: begin
                    if (start && !start_seen) begin
                        threshold   <= {1'b0, target_count} + margin;
                        code        <= 4'b1000;
                        trial_bit   <= 4'b1000;
                        timer       <= TIMER_WIDTH'(TUNE_SETTLE_CYCLES - 1);
                        tune_min    <= 1'b1;
                        busy        <= 1'b1;
                        done        <= 1'b0;
                        lo_dead     <= 1'b0;
                        out_of_band <= 1'b0;
                        state       <= SETTLE;
                    end
                end

                // Wait for the bank, and at first for vtune, to settle
                SETTLE: begin
                    if (timer == '0) begin
                        timer  <= TIMER_WIDTH'(WINDOW_CYCLES - 1);
                        seen   <= 1'b0;
                        window <= 1'b1;
                        state  <= OPEN;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // Hold the window open for a fixed number of cycles
                OPEN: begin
                    seen <= seen | running_ref;
                    if (timer == '0) begin
                        timer  <= TIMER_WIDTH'(LO_TIMEOUT_CYCLES - 1);
                        window <= 1'b0;
                        state  <= DRAIN;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // Wait for the counter to stop, then sample it
                DRAIN: begin
                    if (running_ref) begin
                        seen  <= 1'b1;
                        timer <= timer - 1'b1;
                    end else begin
                        count_ref <= count;
                        state     <= DECIDE;
                    end
                end

                // Keep the trial bit if the count clears the threshold, then try the next bit.
                // Code 0 is reached only when code 1 fails, so it gets a trial of its own
                // (trial_bit 0) to tell a target near the top of the band from one above it.
                DECIDE: begin
                    if (trial_bit > 4'b0001 || (trial_bit[0] && !pass && code == 4'b0001)) begin
                        code      <= (pass ? code : code & ~trial_bit) | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                        timer     <= TIMER_WIDTH'(CODE_SETTLE_CYCLES - 1);
                        state     <= SETTLE;
                    end else begin
                        if (!pass) code <= code & ~trial_bit;
                        out_of_band <= trial_bit[0] ? (pass && code == 4'b1111) : !pass;
                        tune_min    <= 1'b0;
                        busy        <= 1'b0;
                        done        <= 1'b1;
                        state       <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
