// Band-select search

// The count crosses from lo_div to clk_ref by a handshake on levels. The window level
// is synchronised into the lo_div domain, where it gates the counter, and the counter's
// own running flag comes back through two flops. The flag falls one lo_div edge after
// the last increment, and the window does not rise again until the next trial, so the
// count is static when clk_ref samples it once the returned flag reads low.

module bandsel #(
    parameter int WINDOW_CYCLES = 4096,
    parameter int TUNE_SETTLE_CYCLES = 400,
    parameter int CODE_SETTLE_CYCLES = 8,
    parameter int MARGIN_NUM = 5,
    parameter int MARGIN_SHIFT = 10,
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
    output logic                   done
);

    localparam int TIMER_CYCLES = (WINDOW_CYCLES > TUNE_SETTLE_CYCLES) ? WINDOW_CYCLES : TUNE_SETTLE_CYCLES;
    localparam int TIMER_WIDTH = $clog2(TIMER_CYCLES + 1);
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

    always_ff @(posedge lo_div or negedge rst_n) begin
        if (!rst_n) lo_reset_sync <= '0;
        else        lo_reset_sync <= {lo_reset_sync[0], 1'b1};
    end

    assign ref_rst_n = ref_reset_sync[1];
    assign lo_rst_n  = lo_reset_sync[1];

    // Counter in the lo_div domain
    logic                   window;
    logic [1:0]             window_sync;
    logic                   running;
    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge lo_div or negedge lo_rst_n) begin
        if (!lo_rst_n) begin
            window_sync <= '0;
            running     <= 1'b0;
            count       <= '0;
        end else begin
            window_sync <= {window_sync[0], window};
            running     <= window_sync[1];
            if (window_sync[1]) begin
                if (!running)    count <= COUNT_WIDTH'(1);
                else if (~&count) count <= count + 1'b1;
            end
        end
    end

    // Running flag back to clk_ref
    logic [1:0] running_sync;
    logic       running_ref;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) running_sync <= '0;
        else            running_sync <= {running_sync[0], running};
    end

    assign running_ref = running_sync[1];

    // Search state machine
    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [3:0]             trial_bit;
    logic [COUNT_WIDTH:0]   threshold;
    logic [COUNT_WIDTH-1:0] count_ref;
    logic                   seen;
    logic                   start_seen;
    logic                   pass;

    logic [PRODUCT_WIDTH-1:0] margin_product;
    logic [COUNT_WIDTH:0]     margin;

    // Margin above the target, a fixed share of target_count
    assign margin_product = PRODUCT_WIDTH'(target_count) * PRODUCT_WIDTH'(MARGIN_NUM);
    assign margin = (COUNT_WIDTH + 1)'(margin_product >> MARGIN_SHIFT);

    assign pass = seen && ({1'b0, count_ref} >= threshold);

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state      <= IDLE;
            timer      <= '0;
            trial_bit  <= '0;
            threshold  <= '0;
            count_ref  <= '0;
            seen       <= 1'b0;
            start_seen <= 1'b0;
            window     <= 1'b0;
            code       <= '0;
            tune_min   <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
        end else begin
            start_seen <= start;

            case (state)
                // Start on a rising edge of start, at code 8 with minimum tune asked
                IDLE: begin
                    if (start && !start_seen) begin
                        threshold <= {1'b0, target_count} + margin;
                        code      <= 4'b1000;
                        trial_bit <= 4'b1000;
                        timer     <= TIMER_WIDTH'(TUNE_SETTLE_CYCLES - 1);
                        tune_min  <= 1'b1;
                        busy      <= 1'b1;
                        done      <= 1'b0;
                        state     <= SETTLE;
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
                        window <= 1'b0;
                        state  <= DRAIN;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // Wait for the counter to stop, then sample it
                DRAIN: begin
                    if (running_ref) begin
                        seen <= 1'b1;
                    end else begin
                        count_ref <= count;
                        state     <= DECIDE;
                    end
                end

                // Keep the trial bit if the frequency clears the threshold, then try the next bit
                DECIDE: begin
                    code      <= (pass ? code : code & ~trial_bit) | (trial_bit >> 1);
                    trial_bit <= trial_bit >> 1;
                    if (trial_bit[0]) begin
                        tune_min <= 1'b0;
                        busy     <= 1'b0;
                        done     <= 1'b1;
                        state    <= IDLE;
                    end else begin
                        timer <= TIMER_WIDTH'(CODE_SETTLE_CYCLES - 1);
                        state <= SETTLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
