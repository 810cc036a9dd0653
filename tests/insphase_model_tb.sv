// Insphase model edge test

`timescale 1ns / 1fs

module insphase_model_tb;
    logic en = 1'b0;
    logic [3:0] code = 4'd8;
    real vtune = 1.0;
    logic lo_i, lo_q, lo_div, slow_i, slow_q, slow_div;
    real f_hz, swing_mvpp, isupply_ma, slow_f, slow_swing, slow_supply;

    insphase_model #(.T_START_NS(5.0)) dut (.*);
    insphase_model #(.T_START_NS(5.0), .FULL_RATE(1'b0)) slow (
        .en(en), .code(code), .vtune(vtune), .lo_i(slow_i), .lo_q(slow_q), .lo_div(slow_div),
        .f_hz(slow_f), .swing_mvpp(slow_swing), .isupply_ma(slow_supply));

    // Edge times
    real i_rise [$];
    real q_rise [$];
    real div_rise [$];
    real div_edges [$];
    real slow_edges [$];
    int slow_full_rate = 0;

    always @(posedge lo_i) i_rise.push_back($realtime);
    always @(posedge lo_q) q_rise.push_back($realtime);
    always @(posedge lo_div) div_rise.push_back($realtime);
    always @(lo_div) div_edges.push_back($realtime);
    always @(slow_div) slow_edges.push_back($realtime);
    always @(posedge slow_i or posedge slow_q) slow_full_rate++;

    initial begin
        real period, lag, div_period, worst;

        // Steady run at code 8
        en = 1'b1;
        #300;
        period = (i_rise[i_rise.size() - 1] - i_rise[10]) / (i_rise.size() - 11);
        lag = q_rise[10] - i_rise[10];
        div_period = (div_rise[div_rise.size() - 1] - div_rise[0]) / (div_rise.size() - 1);
        $display("steady_hz %.9e", dut.freq_hz(code, vtune));
        $display("lo_period_ns %.9f", period);
        $display("q_lag_ns %.9f", lag);
        $display("div_period_ns %.9f", div_period);
        $display("first_i_rise_ns %.6f", i_rise[0]);
        $display("first_div_rise_ns %.6f", div_rise[0]);

        // Code and tune changes, with the edges compared against the divider-only copy
        code = 4'd0;
        #37.3 vtune = 0.4;
        #61.7 code = 4'd15;
        // Long enough for the bank to reach its flat stretch, where quarters are taken in one product
        #400;
        worst = 0.0;
        if (div_edges.size() != slow_edges.size())
            $display("div_edge_count_mismatch %0d %0d", div_edges.size(), slow_edges.size());
        foreach (div_edges[k])
            if (k < slow_edges.size() && ((div_edges[k] - slow_edges[k]) > worst || (slow_edges[k] - div_edges[k]) > worst))
                worst = (div_edges[k] > slow_edges[k]) ? div_edges[k] - slow_edges[k] : slow_edges[k] - div_edges[k];
        $display("div_edges %0d", div_edges.size());
        $display("div_edge_difference_ns %.9f", worst);
        $display("slow_full_rate_edges %0d", slow_full_rate);
        $display("f_after_change_hz %.9e %.9e", f_hz, slow_f);

        // Disable
        en = 1'b0;
        #1;
        $display("disabled %b%b%b %g", lo_i, lo_q, lo_div, isupply_ma);
        $finish(0);
    end
endmodule
