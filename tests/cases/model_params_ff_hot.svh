// Insphase model parameters, corner ff_hot
// Well formed, for the ff_hot corner
`define INSPHASE_PARAMS_FF_HOT \
    .L_H(2.5e-09), .C_FIX_F(1.2e-12), .C_BIT0_F(5.4e-14), .C_BIT1_F(1.09e-13), .C_BIT2_F(2.17e-13), \
    .C_BIT3_F(4.34e-13), .C_VAR_SPAN_F(1.18e-13), .VAR_MID_V(1.1), .VAR_WIDTH_V(0.45), .K_QUAD(0.986), \
    .VDD(1.8), .T_START_NS(11.9), .SWING_MVPP(792), .SWING_MVPP_PER_GHZ(217), .ISUPPLY_MA(8.76), \
    .ISUPPLY_MA_PER_GHZ(-0.015)
