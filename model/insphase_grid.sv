// Insphase model frequency grid

`timescale 1ns / 1fs
`include "model_params.svh"

module insphase_grid;
    logic en = 1'b0;
    logic [3:0] code = 4'd8;
    real vtune;
    logic lo_i, lo_q, lo_div;
    real f_hz, swing_mvpp, isupply_ma;
    real tunes [0:8] = '{0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875, 1.0};

    insphase_model #(`MODEL_PARAMS) dut (.*);

    function automatic real vtune_at(input real tune);
        return 0.2 + tune * (dut.VDD - 0.4);
    endfunction

    initial begin
        // Print the supply and the steady frequency over code and tune
        $display("vdd %.3f", dut.VDD);
        for (int c = 0; c < 16; c++)
            foreach (tunes[k])
                $display("grid %0d %0.3f %.9e", c, tunes[k], dut.freq_hz(c[3:0], vtune_at(tunes[k])));

        // Run the check point past start-up and print what the outputs show
        vtune = vtune_at(0.5);
        en = 1'b1;
        #(dut.T_START_NS + 20.0);
        $display("point %.9e %.6e %.6e", f_hz, swing_mvpp, isupply_ma);
        $finish(0);
    end
endmodule
