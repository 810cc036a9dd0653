# Insphase

Insphase is a 2.4 GHz LC quadrature VCO for SKY130. It covers 2.40 to 2.48 GHz with I leading Q by 90 degrees, from 1.62 to 1.98 V and -40 to 105 C, and drives the I and Q mixers of a low-IF receiver. Two NMOS cross-coupled LC cores are coupled in parallel by injection pairs, and a lag in the injection path selects the rotation. The switching and injection pairs of each core sit in their own deep n-well p-well, which a body-bias generator forward-biases by one junction voltage above the tail, so the pairs keep their gm at the slow, cold corner.

```
                 vdd                                 vdd
            tank_ind (I)                         tank_ind (Q)
   vtune -- varactor --+-- ti_p/ti_n --+-- tq_p/tq_n --+-- varactor -- vtune
  code<3:0>- cap_bank -+               |               +- cap_bank - code<3:0>
            lc_core (I) <---- injection (I leads Q) ----> lc_core (Q)
          well |  tail                                   tail  | well
      bbgen ---+  tail_i <-------- bias <-- iref ------> tail_q +--- bbgen
                 |                                           |
        lo_buf (I) -> loi_p/loi_n                  lo_buf (Q) -> loq_p/loq_n
```

## Results

Every figure below comes from one full sign-off run of this revision (`signoff run signoff/insphase.toml` inside `make test` on a clean clone, verdict SIGNOFF OPEN), simulated on the schematic. None comes from an extracted layout or from the model yet.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| f_bottom (code 15, maximum tune) | at most 2.35 GHz | 2.332 GHz | ff_hot |
| f_top (code 0, minimum tune) | at least 2.53 GHz | 2.580 GHz | ss_cold |
| centre_tt (code 8, mid tune) | 2.40 to 2.48 GHz | 2.414 GHz | tt |
| quad_centre | at most 3 deg | 0.002 deg | tt |
| quad_error | at most 3 deg | 0.001 deg | ss_cold, code 15, maximum tune |
| quad_error_mismatch (8 seeds a code) | at most 3 deg | 2.34 deg | tt, code 0, sample 1 |
| swing | at least 400 mVpp | 662 mVpp | ff_hot, code 0, maximum tune |
| startup | at most 100 ns | 35.9 ns | ss_cold, code 15, maximum tune |
| body_current | at most 2 uA | 1.05 uA | ff_hot, code 15 |
| supply_current | at most 14 mA | 8.93 mA | tt, code 0, minimum tune |
| phase_noise (stretch, Leeson estimate) | at most -112 dBc/Hz | -113.3 dBc/Hz | ff_hot |
| fine_overlap, model_agreement | | not measured | the model is not built |
| bandsel_bench, bandsel_reset, flow_setup, flow_hold, flow_drc | | not measured | the band-select logic is not built |

The project adds rows of its own for faults found in the design review.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| reverse_forced (tank lag while Q is forced to lead) | 265 to 275 deg | 270 deg | every corner |
| reverse_recovery (after the forced start) | at most 3 deg | 0.003 deg | ff_hot |
| well_bias_cold (well above tail) | 0.5 to 0.7 V | 0.603 to 0.637 V | ss_cold |
| well_bias_hot | at most 0.5 V | 0.255 V | ff_hot |
| device_stress (bank switch or varactor) | at most 2.0 V | 1.67 V | ff_hot, code 0, maximum tune |

Everything not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

## Tools

You need `signoff`, the project's sign-off command, together with ngspice 45 with the SKY130 PDK under `$PDK_ROOT`, Tcl 8.6 and GNU Make. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

Run the whole circuit at typical on its defaults (the lo bench's five points of code and tune), which prints frequency, phase error, swing and supply current for each point:

```
make lo
```

Run the tests (the measurement tests, then the whole sign-off, then the pending list):

```
make test
```

`make rotation` repeats code 8 at mid tune with the kick on tank Q and of the other sign. `lag_deg` must still read about 90, which means I leads Q.

## Blocks

Each block is one SPICE subcircuit in `spice/`. `qvco_core` and `insphase` wire the leaves. `qvco_core` holds the estimated wire loads of the core, and `insphase` holds the well parasitics (`well_parasitics`: npn_05v5 with the sources' emitter area and the deep n-well diode), so that they remain when an extracted core replaces the schematic.

| Block | Function |
|---|---|
| `lc_core` | Switching pair (24 um) and injection pair (8 um), MIM-coupled gates, injection lag resistor, trim MIM, replica n+/p-well junction, well bypass |
| `cap_bank` | 4-bit binary bank of 15 identical 45 fF units, off-state nodes at vdd/2, on-state nodes at vdd/10 |
| `varactor` | MIM-coupled inversion-mode nfet_01v8 gate capacitors, source and drain at vdd/4 |
| `tank_ind` | 2.5 nH a side with series loss for a Q of 8 at 2.44 GHz, the only ideal part |
| `tail` | Cascoded tail mirror, 2.8 mA |
| `bias` | Reference mirror, cascode and pair-gate bias, ladder for vdd/4, vdd/2, 3vdd/4 and vdd/10 |
| `bbgen` | 0.4 uA into each well node |
| `lo_buf` | CML buffer, 1.6 mA, res_high_po loads |

## Ports of `insphase`

| Port | Direction | Range |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `iref` | input | 50 uA into the pin |
| `code0` to `code3` | input | 0 or vdd, code 15 is every capacitor on |
| `vtune` | input | 0.2 V to vdd - 0.2 V |
| `loi_p`, `loi_n`, `loq_p`, `loq_n` | output | at least 400 mVpp differential, I leading Q |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `lo` | `insphase` with mixer loads, a 10 mV kick on tank I, 60 ns, last 20 cycles | `f_ghz`, `phase_error_deg`, `swing_mvpp`, `i_supply_ma`, and the tank amplitude, stress, tail and well voltages |
| `startup` | the same, 100 ns, envelope of tank I | `t90_ns` |
| `body` | the blocks of `insphase` with an ammeter at each well node | `i_body_ua`, `well_above_tail_v`, `bbgen_headroom_v` |
| `reverse` | Q forced to lead at full amplitude for 30 ns, then released | `phase_error_deg` at the end |
| `pnoise` | loaded tank from `.ac`, device noise from `.noise`, amplitude from a transient | `l_1mhz_dbc`, a Leeson estimate |

The Tcl scripts in `benches/` measure the waveforms that the decks write. Their tests are in `tests/`.

## Documents

`doc/design_review.rst` keeps the faults found in the plan and what covers each. `doc/design_notes.md` keeps each design failure met so far, with its cause and fix, and the run times.
