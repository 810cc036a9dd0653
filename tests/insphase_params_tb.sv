// Insphase model with every corner's parameters

`timescale 1ns / 1fs
`include "tt.svh"
`include "ss_cold.svh"
`include "ff_hot.svh"
`include "ss_hot.svh"
`include "ff_cold.svh"

module insphase_params_tb;
    logic en = 1'b0;
    logic [3:0] code = 4'd8;

    // Mid tune at each corner's own supply
    real vtune_low = 0.81, vtune_mid = 0.9, vtune_high = 0.99;

    logic [4:0] lo_i, lo_q, lo_div;
    real f_hz [5], swing_mvpp [5], isupply_ma [5];

    insphase_model #(`INSPHASE_PARAMS_TT) u_tt (en, code, vtune_mid, lo_i[0], lo_q[0], lo_div[0], f_hz[0], swing_mvpp[0], isupply_ma[0]);
    insphase_model #(`INSPHASE_PARAMS_SS_COLD) u_ss_cold (en, code, vtune_low, lo_i[1], lo_q[1], lo_div[1], f_hz[1], swing_mvpp[1], isupply_ma[1]);
    insphase_model #(`INSPHASE_PARAMS_FF_HOT) u_ff_hot (en, code, vtune_high, lo_i[2], lo_q[2], lo_div[2], f_hz[2], swing_mvpp[2], isupply_ma[2]);
    insphase_model #(`INSPHASE_PARAMS_SS_HOT) u_ss_hot (en, code, vtune_low, lo_i[3], lo_q[3], lo_div[3], f_hz[3], swing_mvpp[3], isupply_ma[3]);
    insphase_model #(`INSPHASE_PARAMS_FF_COLD) u_ff_cold (en, code, vtune_high, lo_i[4], lo_q[4], lo_div[4], f_hz[4], swing_mvpp[4], isupply_ma[4]);

    initial begin
        en = 1'b1;
        #40;
        foreach (f_hz[k])
            $display("corner %0d %.9e %.6e %.6e", k, f_hz[k], swing_mvpp[k], isupply_ma[k]);
        $finish(0);
    end
endmodule
