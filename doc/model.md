# Insphase real-number model

`model/insphase.sv` holds `insphase_model`, a real-number model of Insphase for Icarus Verilog 13 (`iverilog -g2012`) and Verilator 5 (`--binary --timing`). Its frequency comes from the tank equation

f = K_QUAD / (2 pi sqrt(L_H (C_FIX_F + code0 C_BIT0_F + code1 C_BIT1_F + code2 C_BIT2_F + code3 C_BIT3_F + C_VAR(vtune))))

with C_VAR(vtune) = C_VAR_SPAN_F / 2 (1 + tanh((vtune - VAR_MID_V) / VAR_WIDTH_V)). Every capacitance is a side's, against the inductance of one side of `tank_ind` (4 nH), which the model bench reads from `spice/tank_ind.spice`. A phase accumulator draws lo_i and lo_q a quarter period apart, I leading, and lo_div at LO/32 from the I phase. The divider is part of the model only, because the IP has no transistor-level prescaler.

## Ports

| Port | Direction | Function |
|---|---|---|
| `en` | input | Supply and bias on. The outputs stay low for T_START_NS after it rises |
| `code[3:0]` | input | Bank code, code 15 is every capacitor on |
| `vtune` | input, real | Fine tune in volts, 0.2 V to VDD - 0.2 V |
| `lo_i`, `lo_q` | output | LO phases, I leading Q by a quarter period |
| `lo_div` | output | LO/32, toggling on every 16th rising edge of lo_i |
| `f_hz` | output, real | Steady frequency at the present code and vtune, 0 before start-up ends |
| `swing_mvpp` | output, real | Differential buffer swing into the mixer load, 0 before start-up ends |
| `isupply_ma` | output, real | Supply current while `en` is high |

The function `freq_hz(code, vtune)` returns the steady frequency. After a code change the bank capacitance settles exponentially, and a full-scale step is within a tenth of an LSB after T_SETTLE_NS (26.3 ns, the `codestep` run at ss_cold, 15 to 0, on the extracted core before its fingers were merged; the sign-off run of revision cbcb377 gives 24.5 ns there). Every corner takes this value, because `codestep` is judged at ss_cold only. At ff_cold the step from 15 to 0 is slower, because the frequency overshoots, and the model does not show it. With `FULL_RATE` set to 0, lo_i and lo_q stay low and only lo_div is drawn, which keeps a long band-select run fast. The lo_div edges are the same in both settings. Once the bank has settled, a divided half period is taken as one product of the quarter period, so the `bandsel` bench (five models, 9.6 ms of simulated time) runs in about 3 min in Icarus and Verilator together.

## Parameter files

`model/params/CORNER.svh` holds each corner's fit as one macro, `INSPHASE_PARAMS_TT` for example, so that you can include all five files and write:

```
insphase_model #(`INSPHASE_PARAMS_TT) u_tt (...);
```

The files are written by `make model-params`, which runs the `model` bench at the five corners into `build/sweep/model` and converts what it prints with `scripts/model_params.tcl`. Do not edit them by hand.

## The model bench

`benches/model.tcl` is a command bench that signoff runs at each corner on the extracted core. It writes its own ngspice decks into the run folder.

1. One deck of `.ac` points at 2.44 GHz drives a differential current into tank I, with tank Q shorted at AC so that its own bank does not reflect through the injection pairs. The code is held as DC values from the operating point. Each bit on against code 0 gives its weight, and a sweep of vtune at code 0 gives the small-signal varactor curve. Both are differences, so the inductor and the pairs' negative conductance cancel.
2. Transients of 30 ns at codes 0 and 15 and tunes 0 and 1, kicked as the `lo` bench kicks, give frequency, swing, supply current and the time to 90% of the final tank amplitude over the last 20 cycles. A point whose envelope or frequency has not settled across that window is run once more at 50 ns, and fails if it still has not settled.
3. The varactor swings about its bias, so the tank sees the sin^2-weighted average of its small-signal curve over a cycle. The effective gate swing is searched so that the four ends fit best, a tanh is fitted to the averaged curve over the tune range, and a straight line of 1/f^2 against capacitance through the four ends gives K_QUAD and C_FIX_F. Because K_QUAD and C_FIX_F are fitted together, K_QUAD also takes up how the quadrature offset moves across the band, and it can come out slightly below 1.
4. Swing and supply current are straight lines in frequency through the four ends, and T_START_NS is the slowest of their start-up times.
5. Icarus runs the model with the fresh fit (`model/insphase_grid.sv`) and prints its frequency over every code and nine tunes.
6. A transient at code 8 and mid tune, which is never used in the fit, is compared with the model.

| Figure | Meaning |
|---|---|
| `f_error_pct` | Model against transistors at code 8 and mid tune, row `model_agreement` |
| `overlap_steps` | Worst fine-tune overlap of adjacent codes on the model, (f(k+1, tune 0) - f(k, tune 1)) over the step f(k) - f(k+1) at mid tune, row `fine_overlap` |
| `params_drift_pct` | Largest distance between the fresh fit and `model/params/CORNER.svh` over the grid |
| `residual_*_pct` | Model against transistors at each of the four ends |
| lower-case parameter names | The fitted values |
| `c0_t0_f_hz` and the like | Figures of each transient |

A missing or unreadable parameter file fails the bench after the fit has been printed, so that `make model-params` can write the first files.

## Tests

`tests/test_model.tcl` checks the fit on a known tank, with and without a gate swing, and that end runs given with their codes or tunes exchanged fail. It checks the worst overlap in both orders, the reading of admittance, grid and parameter files with missing and garbled cases, and the settled-window checks. It also runs `tests/insphase_model_tb.sv` in both simulators, which checks that lo_div has 32 LO periods, that Q lags I by a quarter period, and that the divider-only model draws the same lo_div edges.
