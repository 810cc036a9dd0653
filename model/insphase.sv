// Insphase real-number model

`timescale 1ns / 1fs

module insphase_model #(
    // Tank, a side
    parameter real L_H = 4e-9,
    parameter real C_FIX_F = 1.2e-12,
    parameter real C_BIT0_F = 54e-15,
    parameter real C_BIT1_F = 108e-15,
    parameter real C_BIT2_F = 217e-15,
    parameter real C_BIT3_F = 434e-15,

    // Varactor at the fundamental, a tanh between 0 and C_VAR_SPAN_F
    parameter real C_VAR_SPAN_F = 110e-15,
    parameter real VAR_MID_V = 1.1,
    parameter real VAR_WIDTH_V = 0.3,

    // Oscillation against tank resonance. It is fitted together with C_FIX_F, so it also
    // takes up how the quadrature offset moves across the band, and can come out below 1.
    parameter real K_QUAD = 1.0,

    parameter real VDD = 1.8,

    // Start-up from en, the slowest 10 mV kick to 90% of the four ends
    parameter real T_START_NS = 25.0,

    // Bank settling after a code change: a full-scale step is within a tenth of an LSB
    // after T_SETTLE_NS. The value is the codestep bench's run at ss_cold (15 to 0, extracted
    // core), which every corner takes because only ss_cold is run. The step is slower at
    // ff_cold, where the frequency overshoots.
    parameter real T_SETTLE_NS = 26.3,

    // Swing and supply current, lines in frequency about 2.44 GHz
    parameter real SWING_MVPP = 750.0,
    parameter real SWING_MVPP_PER_GHZ = 0.0,
    parameter real ISUPPLY_MA = 8.8,
    parameter real ISUPPLY_MA_PER_GHZ = 0.0,

    // 0 leaves lo_i and lo_q low and keeps only lo_div, for long band-select runs.
    // The edges of lo_div are the same either way.
    parameter bit FULL_RATE = 1'b1
) (
    input  logic       en,
    input  logic [3:0] code,
    input  real        vtune,
    output logic       lo_i,
    output logic       lo_q,
    output logic       lo_div,
    output real        f_hz,
    output real        swing_mvpp,
    output real        isupply_ma
);

    localparam real PI = 3.14159265358979323846;
    localparam real F_LINE_HZ = 2.44e9;

    // Quarter-period edges in a divided half period: lo_div is LO/32
    localparam int DIVIDED_QUARTERS = 64;

    // Tank

    function automatic real bank_f(input logic [3:0] c);
        return c[0] * C_BIT0_F + c[1] * C_BIT1_F + c[2] * C_BIT2_F + c[3] * C_BIT3_F;
    endfunction

    function automatic real varactor_f(input real v);
        return 0.5 * C_VAR_SPAN_F * (1.0 + $tanh((v - VAR_MID_V) / VAR_WIDTH_V));
    endfunction

    function automatic real tank_hz(input real c_bank, input real v);
        return K_QUAD / (2.0 * PI * $sqrt(L_H * (C_FIX_F + c_bank + varactor_f(v))));
    endfunction

    function real freq_hz(input logic [3:0] c, input real v);
        return tank_hz(bank_f(c), v);
    endfunction

    function automatic real swing_at(input real f);
        return SWING_MVPP + SWING_MVPP_PER_GHZ * (f - F_LINE_HZ) / 1e9;
    endfunction

    function automatic real supply_at(input real f);
        return ISUPPLY_MA + ISUPPLY_MA_PER_GHZ * (f - F_LINE_HZ) / 1e9;
    endfunction

    // Settling time constant of the bank: exp(-T_SETTLE / tau) = 0.1 / 15
    localparam real TAU_NS = T_SETTLE_NS / $ln(150.0);

    // After 40 time constants the bank is within exp(-40) = 4e-18 of its final value, so
    // the quarter period no longer changes and a run of quarters is one product
    localparam real T_FLAT_NS = 40.0 * TAU_NS;

    // Oscillator state, written only by the process below
    real bank_from_f, bank_to_f, t_code_ns, vtune_held;
    logic [3:0] code_held;
    int unsigned quarter;
    real t_quarter_ns;
    logic running;

    // Bank capacitance at time t, settling from the last code change
    function automatic real bank_now_f(input real t);
        return bank_to_f + (bank_from_f - bank_to_f) * $exp(-(t - t_code_ns) / TAU_NS);
    endfunction

    // Length of the quarter period that starts at t, in ns
    function automatic real quarter_ns(input real t);
        real f;
        f = tank_hz(bank_now_f(t), vtune_held);
        if (!(f > 0.0 && f < 1e12))
            $fatal(1, "insphase_model: no oscillation at code %0d, vtune %g V", code_held, vtune_held);
        return 0.25e9 / f;
    endfunction

    // Steady outputs
    always @(en or code or vtune or running) begin
        f_hz = running ? freq_hz(code, vtune) : 0.0;
        swing_mvpp = running ? swing_at(freq_hz(code, vtune)) : 0.0;
        isupply_ma = (en === 1'b1) ? supply_at(freq_hz(code, vtune)) : 0.0;
    end

`ifdef VERILATOR
    // Timer for the phase accumulator: fires timer_done after delay_ns unless a later plan
    // has been made meanwhile
    int unsigned plan = 0;
    int unsigned fired_plan = 0;
    event timer_done;

    task automatic arm_timer(input int unsigned armed_plan, input real delay_ns);
        fork
            begin
                #(delay_ns);
                if (armed_plan == plan) begin
                    fired_plan = armed_plan;
                    -> timer_done;
                end
            end
        join_none
    endtask
`endif

    // Phase accumulator in quarter periods
    // Each quarter period takes its length from the inputs at its start. The process also
    // wakes on every input change, commits the quarters that started before it with the
    // inputs they started under, and only then takes the new inputs. That keeps the
    // lo_div edges the same whether or not the full-rate edges are drawn.
    initial begin : oscillator
        real t_next, t_now;
        int unsigned target, n;
        logic changed;

        lo_i = 1'b0;
        lo_q = 1'b0;
        lo_div = 1'b0;
        running = 1'b0;
        forever begin
            wait (en === 1'b1);

            // Start-up: outputs stay quiet
            fork
                #(T_START_NS);
                wait (en !== 1'b1);
            join_any
            disable fork;
            if (en !== 1'b1)
                continue;

            // Start with the bank settled at the present code
            code_held = code;
            vtune_held = vtune;
            bank_from_f = bank_f(code);
            bank_to_f = bank_from_f;
            t_code_ns = $realtime;
            quarter = 0;
            t_quarter_ns = $realtime;
            running = 1'b1;

            while (en === 1'b1) begin
                // Plan up to the next edge that is drawn
                target = FULL_RATE ? quarter : quarter + (DIVIDED_QUARTERS - quarter % DIVIDED_QUARTERS) % DIVIDED_QUARTERS;
                t_next = t_quarter_ns;
                for (n = quarter; n < target; n++) begin
                    if (t_next - t_code_ns >= T_FLAT_NS) begin
                        t_next = t_next + (target - n) * quarter_ns(t_next);
                        break;
                    end
                    t_next = t_next + quarter_ns(t_next);
                end

                // Wake at the planned edge or on an input change, whichever comes first
`ifdef VERILATOR
                // A disabled fork costs about a millisecond in this simulator, so the timer is
                // spawned without a join and stands down when a later plan has replaced it
                plan = plan + 1;
                arm_timer(plan, t_next - $realtime);
                @(timer_done or code or vtune or en);
                changed = (fired_plan != plan);
`else
                changed = 1'b0;
                fork
                    #(t_next - $realtime);
                    begin
                        @(code or vtune or en);
                        changed = 1'b1;
                    end
                join_any
                disable fork;
`endif

                t_now = $realtime;
                if (!changed || t_now >= t_next) begin
                    // Draw the edge
                    quarter = target;
                    t_quarter_ns = t_next;
                    if (FULL_RATE) begin
                        case (quarter % 4)
                            0: lo_i = 1'b1;
                            1: lo_q = 1'b1;
                            2: lo_i = 1'b0;
                            3: lo_q = 1'b0;
                        endcase
                    end
                    if (quarter % DIVIDED_QUARTERS == 0)
                        lo_div = ~lo_div;
                    t_quarter_ns = t_quarter_ns + quarter_ns(t_quarter_ns);
                    quarter = quarter + 1;
                end else begin
                    // Commit the quarters that started under the old inputs
                    while (t_quarter_ns < t_now) begin
                        t_quarter_ns = t_quarter_ns + quarter_ns(t_quarter_ns);
                        quarter = quarter + 1;
                    end
                    if (code !== code_held) begin
                        bank_from_f = bank_now_f(t_now);
                        bank_to_f = bank_f(code);
                        t_code_ns = t_now;
                        code_held = code;
                    end
                    vtune_held = vtune;
                end
            end

            running = 1'b0;
            lo_i = 1'b0;
            lo_q = 1'b0;
            lo_div = 1'b0;
        end
    end

endmodule
