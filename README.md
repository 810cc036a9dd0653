# Insphase

Insphase is a 2.4 GHz LC quadrature VCO for SKY130. It covers 2.40 to 2.48 GHz with I leading Q by 90 degrees, from 1.62 to 1.98 V and -40 to 105 C, and drives the I and Q mixers of a low-IF receiver. Two NMOS cross-coupled LC cores are coupled in parallel by injection pairs, and a lag in the injection path selects the rotation. The switching and injection pairs of each core sit in their own deep n-well p-well, which a body-bias generator forward-biases by one junction voltage above the tail, so the cascoded tail keeps its headroom at the slow corners. Each core's tail current follows the bank code, so the loop gain holds at the low end of the band while the amplitude, and with it the pairs' stress, stays in bounds at the top. The core (both LC cores, banks and varactors) is drawn by a Magic script from the PDK's device generators, and every row is judged with its extracted netlist.

```
                 vdd                                 vdd
            tank_ind (I)                         tank_ind (Q)
   vtune -- varactor --+-- ti_p/ti_n --+-- tq_p/tq_n --+-- varactor -- vtune
  code<3:0>- cap_bank -+               |               +- cap_bank - code<3:0>
            lc_core (I) <---- injection (I leads Q) ----> lc_core (Q)
          well |  tail                                   tail  | well
      bbgen ---+  tail_i <-------- bias <-- iref ------> tail_q +--- bbgen
                 |  code<3:0>                      code<3:0> |
        lo_buf (I) -> loi_p/loi_n                  lo_buf (Q) -> loq_p/loq_n
```

## Results

Every figure below comes from the sign-off run of revision cbcb377 (`signoff run signoff/insphase.toml`, whose rows took 538 s on 8 cores, and `signoff run signoff/qvco_core.toml`), and every transistor figure is on the core as extracted by Magic with its parallel fingers merged, with the other blocks from their SPICE netlists, 50 uA into `iref`. The forward-bias comparison names its own run. CI runs every row again on each landing, and `signoff/pending` lists what is missed. The [datasheet](doc/datasheet.md) gives minimum, typical and maximum over the corners.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| f_bottom (code 15, maximum tune) | at most 2.35 GHz | 2.250 GHz | ff_hot |
| f_top (code 0, minimum tune) | at least 2.53 GHz | 2.632 GHz | ss_cold |
| centre_tt (code 8, mid tune) | 2.40 to 2.48 GHz | 2.407 GHz | tt |
| quad_centre (fundamental) | at most 3 deg | 0.068 deg | ss_cold |
| quad_error (fundamental) | at most 3 deg | 0.018 deg | ss_cold, code 0, minimum tune |
| quad_error_mismatch (fundamental, 8 seeds a code) | at most 3 deg | 0.93 deg | tt, code 0, sample 3 |
| swing | at least 400 mVpp | 440.6 mVpp | ff_hot, code 0, maximum tune |
| startup | at most 100 ns | 3.4 ns | ss_cold, code 15, maximum tune |
| body_current | at most 2 uA | 0.31 uA | ff_hot |
| supply_current | at most 14 mA | 12.39 mA | tt, code 15, minimum tune |
| model_agreement (model against transistors, code 8, mid tune) | at most 1% | 0.56% | ff_cold |
| fine_overlap (on the model) | at least 0.25 step | 2.98 steps | ss_cold |
| bandsel_bench (17 targets and 11 fault cases, five corners' models, Icarus and Verilator) | 0 failures | 0 | |
| bandsel_reset (Icarus) | 0 unknown outputs | 0 | |
| flow_setup, flow_hold (slow and fast, 5% derate) | at least 0 ns | 5.938 ns, 0.130 ns | |
| flow_drc | 0 | 0 | |
| phase_noise (stretch, Leeson estimate) | at most -112 dBc/Hz | -112.5 dBc/Hz | ss_hot (-113.7 at tt) |
| core_f_top (`signoff/qvco_core.toml`, tt, ss_cold and ff_hot) | at least 2.53 GHz | 2.632 GHz | ss_cold, code 0, minimum tune |

The swing and the supply current have the least margin, 10% and 11%.

The project adds rows of its own for faults found in the design reviews.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| loop_gain (small-signal, from the early growth of tank I after a small kick and its bandwidth with the cores off) | at least 2 | 2.54 | ss_hot, code 15, maximum tune (3.20 at ss_cold) |
| quad_sensitivity (fundamental's error with 0.1% more capacitance on tank I alone) | at most 0.3 deg | 0.22 deg | tt, code 15, mid tune |
| quad_load_imbalance (fundamental's error with 10 fF more on each Q output alone) | at most 0.8 deg | 0.61 deg | ss_hot, code 8, mid tune (0.53 at tt) |
| device_stress (every thin-oxide device on the tank or buffer swing, oscillating after a kick with the bias settled, from the end of the kick) | at most 2.0 V | 1.86 V | ff_cold, code 15, minimum tune |
| code_step_stress (the same through the code steps) | at most 2.0 V | 1.77 V | ff_cold |
| mirror_saturation (Vds - Vdsat of every mirror and cascode device) | at least 0 V | 0.055 V | ss_cold, code 15, maximum tune |
| edge_error (worse of the rising- and falling-crossing errors, the seeds of quad_error_mismatch) | at most 3 deg | 1.32 deg | tt, code 0, sample 3 |
| code_settling (frequency within 0.1 step after a code change) | at most 25 ns | 24.5 ns | ss_cold, 15 to 0 |
| well_bias_cold (well above tail) | 0.5 to 0.7 V | 0.604 to 0.609 V | ss_cold |
| well_bias_hot | at most 0.5 V | 0.25 V | ff_hot, code 0 |
| reverse_forced, reverse_recovery | 265 to 275 deg, at most 3 deg | 269.96 deg, 0.066 deg | ss_cold |
| model_params_current (fresh fit against `model/params`) | at most 0.1% | 0% | every corner |

The drawn core passes DRC in Magic and KLayout and LVS in netgen in the same run (326 devices, 19 ports), 163.8 um by 340.8 um, and `signoff/qvco_core.toml` reads SIGNOFF PASS.

![qvco_core layout](doc/layout.png)

### Forward body bias

`make fbb-compare` at code 15 and maximum tune, extracted core of revision 53ada47:

| Corner | Wells | t90 (ns) | Loop gain | Swing (mVpp) | Tail (V) | Cascode Vds - Vdsat (V) |
|---|---|---|---|---|---|---|
| ss_cold | forward-biased | 3.33 | 3.22 | 953 | 0.644 | 0.385 |
| ss_cold | tied to vss | 2.66 | 3.51 | 944 | 0.436 | 0.177 |
| ss_hot | forward-biased | 3.86 | 2.58 | 936 | 0.564 | 0.170 |
| ss_hot | tied to vss | 3.40 | 2.65 | 924 | 0.457 | 0.051 |

Forward bias lifts the tail by 0.11 to 0.21 V, and at ss_hot that keeps the cascoded tail 0.17 V above saturation, against 0.05 V with the wells tied to vss. It does not add loop gain, speed up start-up or add swing in this design. The design notes give the whole comparison.

## Tools

You need `signoff`, the project's sign-off command, together with ngspice 45 with the SKY130 PDK under `$PDK_ROOT`, Magic 8.3 with the PDK's magicrc, Tcl 8.6 and GNU Make. The model and the band-select logic need Icarus Verilog 13 and Verilator 5, and the flow needs OpenROAD, Yosys and KLayout with the OpenROAD flow scripts under `$FLOW_HOME`. The layout picture needs Python with the `klayout` module (`$PYTHON_EXE`), and the datasheet plots need gnuplot. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

Build the drawn core and run the whole circuit at typical on its defaults (the lo bench's five points of code and tune, with the extracted core), which prints frequency, phase error, swing, supply current, stress and saturation margins for each point:

```
make lo
```

Run the tests (the measurement tests, the drawn core, both sign-off configurations, then the pending list):

```
make test
```

Other targets, outside CI:

| Target | What it runs | Where its figures are kept |
|---|---|---|
| `make layout` | `layout/qvco_core.tcl` in Magic, into `build/layout/`, then the core's extraction with its parallel fingers merged, into `build/pex/` | |
| `make layout-png` | the layout picture, `doc/layout.png` | |
| `make rotation` | code 8 at mid tune with the kick on tank Q and of the other sign; `lag_deg` must still read about 90 | design notes |
| `make fbb-compare` | `startup` and `lo` at ss_cold and ss_hot, code 15, maximum tune, with the wells forward-biased, tied to vss, and tied to vss with the pair gates raised to `TIED_GATE` (by default the vbg tap, drawn by `scripts/raised_gate_bias.tcl` into a copy of the bias cell in `build/fbb/`), and `lo` at ff_cold, codes 0 and 15 at both ends of the tune range, for the stress of the design and of the raised copy, `JOBS` runs at a time | above, and design notes |
| `make crossings` | `lo`, `startup` and `body` at the seven corners that CI leaves out (`sweeps/crossings.toml`), on the extracted core | `doc/crossings.md` |
| `make flow` | the stock OpenROAD flow on `rtl/bandsel.sv`, into `build/flow` | |
| `make mismatch` | 48 seeds at tt, codes 0 and 15, and 16 seeds at ss_hot, code 15, all at mid tune, on the extracted core (`sweeps/mismatch.toml`), with the statistics of the fundamental, both crossing errors and the output offsets | design notes |
| `make model-params` | the `model` bench at the five corners, and its fits into `model/params/` | `model/params/` |
| `make datasheet-plots` | the datasheet's plots from a finished sign-off run (`SIGNOFF_SPEC`, by default `build/signoff/insphase/spec`) and a finished `make mismatch` (`MISMATCH_SPEC`, by default `build/sweep/mismatch/spec`) | `doc/*.png` |

## Blocks

Each block is one SPICE subcircuit in `spice/`. `qvco_core` and `insphase` wire the leaves. `qvco_core` is drawn by `layout/qvco_core.tcl` from the PDK's device generators, and every sign-off row simulates its extracted netlist. That netlist is Magic's extraction of the `.mag` views with coupling capacitance and no resistance, in which `scripts/merge_fingers.tcl` joins the parallel fingers of each device into one device with the summed width and `nf`. It never writes `m`, so every device keeps its own mismatch draw. `insphase` holds the well parasitics (`well_parasitics`: npn_05v5 with the emitter area of the sources and the replica, and the deep n-well diode), which extraction does not give.

| Block | Function |
|---|---|
| `lc_core` | Switching pair (66 um) and injection pair (33 um, roughly 30 degrees of lag through a 5.73 um wide resistor), common-centroid in a deep n-well p-well, MIM-coupled gates, trim MIM, replica n+/p-well junction, 1.8 pF well bypass to the tail |
| `cap_bank` | 4-bit binary bank of 15 identical units (about 28 fF step), off-state nodes pulled to vdd/2 by a low-threshold nfet through 34 kOhm, on-state nodes at 0.15 vdd |
| `varactor` | MIM-coupled inversion-mode nfet_01v8 gate capacitors, about 4 steps of span, source and drain at vdd/4 |
| `tank_ind` | 4 nH a side with series loss for a Q of 8 at 2.44 GHz, the only ideal part |
| `tail` | Cascoded tail mirror whose segments the code pins switch: 1.4 mA at code 0, 2.4 mA at code 8, 2.75 mA at code 15 |
| `bias` | Reference mirror with cascode, cascode bias, and a 3.4 kOhm ladder for the buffer gates (0.76 vdd), pair gates (0.69 vdd), vdd/2, vdd/4 and 0.15 vdd, with 2 pF on vdd/2 and 0.15 vdd |
| `bbgen` | About 0.15 uA into each well node, so the well sits near 0.6 V above the tail at -40 C |
| `lo_buf` | CML buffer, 3.3 mA, 76 Ohm res_high_po loads (six in parallel a side) |

The logic and the model are SystemVerilog.

| Module | Function |
|---|---|
| `bandsel` (`rtl/bandsel.sv`) | Binary search over the bank code, counting LO/32 against a 40 MHz reference over 4096 cycles |
| `insphase_model` (`model/insphase.sv`) | Real-number model of `insphase` with a divide-by-32 output, its parameters fitted at each corner in `model/params/` |

## Ports of `insphase`

| Port | Direction | Range |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `iref` | input | 50 uA into the pin, held within a few percent, because the swing falls with it |
| `code0` to `code3` | input | 0 or vdd, code 15 is every capacitor on |
| `vtune` | input | 0.2 V to vdd - 0.2 V |
| `loi_p`, `loi_n`, `loq_p`, `loq_n` | output | at least 400 mVpp differential, I leading Q |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `lo` | `insphase` with mixer loads, code held from the operating point, a 100 mV kick on tank I, 50 ns, last 20 cycles, which must have settled; `tank_i_extra` adds a capacitor on each node of tank I alone | `f_ghz`, `phase_error_deg` (the lag of the fundamental of Q behind that of I, less 90 degrees), `edge_error_deg` (the worse of the rising and falling zero-crossing errors), output offsets, `swing_mvpp`, `i_supply_ma`, `stress_peak_v` and each stress group from the end of the kick, with its time (`stress_peak_ns`) and the window's own peak (`stress_window_v`), `mirror_margin_v`, `cascode_margin_v`, `bbgen_margin_v`, each core's tail current (`i_tail_i_ma`, `i_tail_q_ma`), tank amplitude, tail and well voltages, `bbgen_headroom_v`, drifts |
| `codestep` | the same LO running while the code steps 1 to 0, 0 to 15 and 15 to 0 through 1 kOhm with 100 ps edges, 40 ns apart | `settle_ns` (frequency within a tenth of a step), the lag after each step, the bank node's offset from vdd/2, `stress_peak_v` and each stress group from the end of the kick through all three steps |
| `startup` | the same as `lo`, 100 ns, envelope of tank I, after an `.ac` sweep of tank I with both cores off, then 30 ns again with a thousandth of the kick | `t90_ns`, `loop_gain` (from the small kick's early growth and the tank's bandwidth), with `growth_per_ns`, `tank_r_ohm`, `tank_q` and `tank_f_ghz` beside it |
| `body` | the blocks of `insphase` with an ammeter at each well node | `i_body_ua`, `well_above_tail_v`, `bbgen_headroom_v` |
| `reverse` | Q forced to lead at full amplitude for 30 ns, then released | `forced_lag_deg`, `phase_error_deg` at the end |
| `pnoise` | loaded tank from `.ac`, device noise from `.noise`, amplitude from a transient, and the biased tank of the noise copy with its pair's transfer | `l_1mhz_dbc`, a Leeson estimate, with `q_loaded_on`, `f_offset_mhz`, `tank_phase_deg` and the noise shares (`share_switch` and the rest) beside it |
| `model` | its own `.ac` deck and transients at the ends of code and tune on the extracted core, a fit of the model, and a check at code 8, mid tune | `f_error_pct`, `overlap_steps`, `params_drift_pct`, the fitted parameters |
| `bandsel` | `bandsel` around the model at the five corners' parameters, 17 targets and eleven fault cases (targets outside the band, a stopped, returning or absent LO, reset and `start` during a search), in Icarus and Verilator | `failures`, `unknown_outputs`, `search_us`, `search_code_0_us`, `lo_dead_us` |
| `flow` | the stock OpenROAD flow on `bandsel` for sky130hd, slow and fast corners, 5% derate | `setup_slack_ns`, `hold_slack_ns`, `drc_violations` |

The Tcl scripts in `benches/` measure the waveforms that the decks write, and `scripts/fbb_compare.tcl` makes the forward-bias tables from the runs on a copy of the bias cell that `scripts/raised_gate_bias.tcl` draws. Their tests are in `tests/`. `lo` and `codestep` take their stress groups from the same two files: `benches/stress_nets.spice` saves the nets, and `benches/stress.spice`, included inside `.control` after the transient, computes the groups. Each of these decks also prints the end of its kick into `kick.txt`, from a single `.param`, and its post script measures stress only from that time. Deliberate faults in `tests/faults/` are applied by signoff to a copy of the project: a body-bias output device copied from the reference line (caught by `body_current`), a varactor drawn at half its width (caught by `model_params_current`, because the fresh fit of the model no longer agrees with the committed parameters, while the fine-tune overlap of about three steps still meets its row), a band-select search without its margin and one without its dead-LO bound (both caught by `bandsel_bench`) and a bank unit without its code via (caught by LVS).

## Documents

`doc/datasheet.md` is the user guide: pins, operating conditions, the electrical characteristics, the forward-bias comparison and the band-select procedure. `doc/model.md` describes the real-number model and its fit. `doc/design_review.rst` keeps the faults found in the plan and in the first circuit, and what covers each. `doc/design_notes.md` keeps each design failure met so far, with its cause and fix, the mismatch and forward-bias results, and the run times. `doc/crossings.md` keeps the crossings run.
