# Insphase datasheet

Insphase is a 2.4 GHz LC quadrature VCO for SKY130. It covers 2.40 to 2.48 GHz with I leading Q by 90 degrees, from 1.62 to 1.98 V and -40 to 105 C, and drives the I and Q mixers of a low-IF receiver. Two NMOS cross-coupled LC cores are coupled in parallel by injection pairs, and a lag in the injection path sets the rotation. The switching and injection pairs of each core sit in their own deep n-well p-well, which a body-bias generator forward-biases by one junction voltage above the tail. A 4-bit binary capacitor bank sets the band and a varactor gives fine tune. The bank code also sets each core's tail current, 1.4 mA at code 0 to 2.75 mA at code 15, because the tank's resistance falls as the code rises. The band-select logic (`bandsel`) picks the bank code by counting the divided LO against a 40 MHz reference.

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

  clk_ref, start, target_count --> bandsel --> code<3:0>, tune_min, busy, done,
                                      ^        lo_dead, out_of_band
                                      +-- lo_div (LO/32, from a prescaler)
```

The inductors are outside the drawn core. The core (both LC cores with their wells, the injection pairs, both banks and both varactors) is 163.8 um by 340.8 um.

![qvco_core layout](layout.png)

## Pins

### Analog core, `insphase`

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `iref` | input | Bias reference, 50 uA into the pin. The output swing falls with it (see Operating conditions) |
| `code0` to `code3` | input | Bank code, 0 or vdd. Code 15 switches every capacitor on and gives the lowest band |
| `vtune` | input | Fine tune, 0.2 V to vdd - 0.2 V. The frequency falls as vtune rises |
| `loi_p`, `loi_n` | output | I phase, CML, for the mixer's switching-pair gates |
| `loq_p`, `loq_n` | output | Q phase, lagging I by 90 degrees |

### Band-select logic, `bandsel`

| Pin | Direction | Function |
|---|---|---|
| `clk_ref` | input | 40 MHz reference clock |
| `rst_n` | input | Asynchronous reset, active low. It is released into each clock domain through two flip-flops |
| `start` | input | A rising edge starts a search |
| `lo_div` | input | LO divided by 32 |
| `target_count[13:0]` | input | Expected count of `lo_div` cycles in the 4096-cycle window, f_target / 32 x 102.4 us |
| `code[3:0]` | output | Bank code, to `code0` to `code3` |
| `tune_min` | output | High while vtune must be held at 0.2 V |
| `busy` | output | High during a search |
| `done` | output | High from the end of a search to the next start |
| `lo_dead` | output | High from the end of a search that found `lo_div` stopped to the next start. `code` is then 8 |
| `out_of_band` | output | High from the end of a search whose target lies outside the band to the next start. `code` is then 15 (target below the band) or 0 (above it) |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Reference current into `iref` | | 50 | | uA |
| vtune | 0.2 | | vdd - 0.2 | V |
| Reference clock, `clk_ref` | | 40 | | MHz |
| Load on each output | | mixer switching-pair gates | | |

Every figure of the electrical characteristics is met with 50 uA into `iref`. The buffer tails mirror the reference, so the output swing falls with the reference current, a little faster than in proportion. At code 0 and maximum tune, where the swing is least at each sign-off corner, single `lo` runs on revision cbcb377 with the fast devices at 1.62 V and 105 C (`iref_ua`, the corner `ff_lowv_hot` of `sweeps/crossings.toml`) give 428.6 mVpp at 50 uA, 402.4 mVpp at 47.5 uA and 375.7 mVpp at 45 uA. At ff_hot the same point gives 413.8 mVpp at 47.5 uA and 386.5 mVpp at 45 uA, against 440.6 mVpp at 50 uA in the sign-off run. A reference about 5% low therefore takes the swing under 400 mVpp, so feed `iref` from a reference that holds 50 uA within a few percent.

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V, 105 C), ss_hot (ss, 1.62 V, 105 C, resistors and capacitors high) and ff_cold (ff, 1.98 V, -40 C, resistors and capacitors low).

## Electrical characteristics

The table is written by `scripts/datasheet_table.tcl` from `spec/values.csv` of the sign-off run (`signoff run signoff/insphase.toml`) of revision cbcb377. Min and Max are over every corner and point that the row runs, with the corner and point in parentheses, and Typ is at tt. In the From column, "extracted" means the core as extracted by Magic with the rest of `insphase` from its SPICE netlist (signoff's own table calls these runs "on the schematic", because not every block is drawn). "model" is the real-number model with the parameters fitted at each corner, "logic" the band-select RTL and "routed logic" the result of the flow.

<!-- electrical table: begin -->
| Parameter | Condition | Min | Typ (tt) | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|---|
| Frequency, code 8, mid tune | tt | 2.407 (tt code=8 tune=0.5) | 2.407 | 2.407 (tt code=8 tune=0.5) | GHz | 2.40 to 2.48 GHz | extracted |
| Quadrature error, code 8, mid tune | every corner | 0.02633 (ff_hot code=8 tune=0.5) | 0.05693 | 0.06824 (ss_cold code=8 tune=0.5) | deg | at most 3 deg | extracted |
| Frequency, code 0, minimum tune | every corner | 2.632 (ss_cold code=0 tune=0) | 2.715 | 2.801 (ff_hot code=0 tune=0) | GHz | at least 2.53 GHz | extracted |
| Frequency, code 15, maximum tune | every corner | 2.067 (ss_cold code=15 tune=1) | 2.153 | 2.25 (ff_hot code=15 tune=1) | GHz | at most 2.35 GHz | extracted |
| Quadrature error, ends of code and tune | every corner | 0.001206 (ss_hot code=15 tune=1) | 0.002164 to 0.01593 | 0.018 (ss_cold code=0 tune=0) | deg | at most 3 deg | extracted |
| Quadrature error of the fundamental with mismatch, codes 0 and 15, mid tune | tt, 8 fixed seeds | 0.0809 (tt code=15 tune=0.5 sample 4) | 0.0809 to 0.9333 | 0.9333 (tt code=0 tune=0.5 sample 3) | deg | at most 3 deg | extracted |
| Quadrature error with 0.1% more capacitance on tank I alone, code 15, mid tune | tt | 0.2161 (tt code=15 tank_i_extra=1.3e-15 tune=0.5) | 0.2161 | 0.2161 (tt code=15 tank_i_extra=1.3e-15 tune=0.5) | deg | at most 0.3 deg | extracted |
| Quadrature error with 10 fF more on each Q buffer output alone, code 8, mid tune | tt and ss_hot | 0.529 (tt code=8 q_load_extra=1e-14 tune=0.5) | 0.529 | 0.6097 (ss_hot code=8 q_load_extra=1e-14 tune=0.5) | deg | at most 0.8 deg | extracted |
| Zero-crossing error with mismatch, worse of rising and falling, codes 0 and 15, mid tune | tt, 8 fixed seeds | 0.1331 (tt code=15 tune=0.5 sample 4) | 0.1331 to 1.324 | 1.324 (tt code=0 tune=0.5 sample 3) | deg | at most 3 deg | extracted |
| Differential swing at each buffer output, into the mixer load | every corner, ends of code and tune | 440.6 (ff_hot code=0 tune=1) | 519.8 to 581.1 | 638.8 (ss_cold code=15 tune=0) | mVpp | at least 400 mVpp | extracted |
| Supply current | tt, ends of code and tune | 9.78 (tt code=0 tune=1) | 9.78 to 12.39 | 12.39 (tt code=15 tune=0) | mA | at most 14 mA | extracted |
| Start-up to 90% from a 10 mV kick, code 15, maximum tune | ss_cold | 3.353 (ss_cold code=15 tune=1) | - | 3.353 (ss_cold code=15 tune=1) | ns | at most 100 ns | extracted |
| Small-signal loop gain, code 15, maximum tune | ss_hot and ss_cold | 2.538 (ss_hot code=15 tune=1) | - | 3.205 (ss_cold code=15 tune=1) |  | at least 2 | extracted |
| Forward body current, both wells | ff_hot, codes 0 and 15 | 0.3115 (ff_hot code=15 tune=0.5) | - | 0.3124 (ff_hot code=0 tune=0.5) | uA | at most 2 uA | extracted |
| Well above tail | ss_cold | 0.6045 (ss_cold code=15 tune=0.5) | - | 0.6094 (ss_cold code=0 tune=0.5) | V | 0.5 to 0.7 V | extracted |
| Well above tail | ff_hot | 0.2398 (ff_hot code=15 tune=0.5) | - | 0.2543 (ff_hot code=0 tune=0.5) | V | at most 0.5 V | extracted |
| Largest voltage across any thin-oxide device | every corner, ends of code and tune, oscillating after a kick with the bias settled | 1.344 (ss_cold code=0 tune=1) | 1.436 to 1.7 | 1.857 (ff_cold code=15 tune=0) | V | at most 2.0 V | extracted |
| Largest voltage across any thin-oxide device through the code steps | ff_cold, mid tune, bias settled | 1.773 (ff_cold tune=0.5) | - | 1.773 (ff_cold tune=0.5) | V | at most 2.0 V | extracted |
| Frequency within 0.1 step after a code change | ss_cold, mid tune | 24.51 (ss_cold tune=0.5) | - | 24.51 (ss_cold tune=0.5) | ns | at most 25 ns | extracted |
| Phase noise at 1 MHz, Leeson estimate | every corner, code 8, mid tune | -114.6 (ff_cold) | -113.7 | -112.5 (ss_hot) | dBc/Hz | at most -112 dBc/Hz (stretch) | extracted |
| Model against transistors, code 8, mid tune | every corner | 0.1396 (ff_hot) | 0.382 | 0.5555 (ff_cold) | % | at most 1% | model and extracted |
| Fine-tune overlap of adjacent codes | every corner | 2.977 (ss_cold) | 3.708 | 4.623 (ff_hot) | step | at least 0.25 step | model |
| Band-select searches and fault cases that miss, Icarus and Verilator | 17 targets and 11 fault cases, model at every corner | 0 | 0 | 0 | count | 0 | model |
| Band-select outputs unknown after reset, Icarus | both clocks running | 0 | 0 | 0 | count | 0 | logic |
| Band-select setup slack, routed | slow and fast, 5% derate | 5.938 | 5.938 | 5.938 | ns | at least 0 ns | routed logic |
| Band-select hold slack, routed | slow and fast, 5% derate | 0.13 | 0.13 | 0.13 | ns | at least 0 ns | routed logic |
| Band-select routing violations | sky130hd, routed | 0 | 0 | 0 | count | 0 | routed logic |
<!-- electrical table: end -->

Every row meets its limit, the phase-noise estimate included. The swing and the supply current have the least margin: 440.6 mVpp at ff_hot, code 0, maximum tune, 10% above the 400 mVpp limit, and 12.39 mA at tt, code 15, minimum tune, 11% under the 14 mA limit. The swing is least of all on the fast devices at 1.62 V and 105 C (see Operating conditions). Each core's tail current follows the bank code: 1.4 mA at code 0, 2.4 mA at code 8 and 2.75 mA at code 15 (1.40, 2.36 and 2.68 mA at tt, figures `i_tail_i_ma` of `lo`), so the supply current rises with the code. The small-signal loop gain is measured from the growth of the tank's envelope after a kick of about 12 uV, against the tank's bandwidth with both cores off.

The two stress rows hold for a part that is already running. `lo` kicks the oscillator with its bias settled from the operating point, and `codestep` steps the code of a running oscillator. Power-up fails the 2.0 V limit. While the supply and the reference come up, or when the reference arrives after the supply, the bias overshoots and the switching pairs exceed 2.0 V for some tens of nanoseconds, because the reference charges the gates of the tail and buffer mirrors before the cascode bias has risen. No bench runs power-up, and the case stands in `signoff/pending`.

The start-up time is measured from a 10 mV kick on one tank.

## Quadrature error with mismatch

![Quadrature error of the fundamental over mismatch seeds](mismatch.png)

`make mismatch` ran 48 fixed seeds at tt, codes 0 and 15, and 16 at ss_hot, code 15, all at mid tune, on the extracted core of revision 0c264b2. Every seed's fundamental is within the specification's 3 degrees.

| Point | Seeds | Mean (deg) | Sigma (deg) | Worst (deg) | Output offset sigma, I and Q (mV) |
|---|---|---|---|---|---|
| tt, code 0 | 48 | +0.05 | 0.91 | +2.28 | 1.13, 1.30 |
| tt, code 15 | 48 | -0.03 | 0.58 | +1.82 | 0.82, 0.95 |
| ss_hot, code 15 | 16 | -0.16 | 0.45 | -0.87 | 1.14, 1.24 |

The design budget is a sigma of 0.4 degree, which this revision misses at every point, so the spread is still open. Runs that made one group of devices nominal at a time, eight seeds each, put most of the rest in the tail mirrors and the switching pairs:

| Group made nominal | RMS error, tt, code 0 (deg) | RMS error, tt, code 15 (deg) |
|---|---|---|
| none | 0.566 | 0.394 |
| switching pairs | 0.425 | 0.322 |
| injection pairs | 0.787 | 0.452 |
| injection lag resistors | 0.569 | 0.411 |
| tail mirrors | 0.383 | 0.252 |
| tank MIMs | 0.569 | 0.399 |
| buffers | 0.571 | 0.413 |

These runs were made on revision 1f911e2, with the earlier 220 Ohm buffers. If your mixer is driven through coupling capacitors it sees the fundamental. If it switches on the DC-coupled outputs' crossings, the buffers' offsets add: in the `make mismatch` sweep above the crossing figure reads up to 3.21 degrees, in one seed of 112.

## Load imbalance between I and Q

Each buffer drives its output from about 76 Ohm, so its phase moves by about 0.05 to 0.06 degree for each fF that one output carries more than the other. Single `lo` runs at code 8, mid tune, on revision 0c264b2 with extra capacitance on each Q output only:

| Extra on each Q output | tt (deg) | ss_hot (deg) |
|---|---|---|
| none | 0.057 | 0.054 |
| 10 fF | 0.529 | 0.610 |
| 20 fF | 1.114 | 1.271 |

At ss_hot, where the load resistors are highest, the error reaches 1 degree at about 16 fF of difference (interpolated), so keep the difference between the capacitances of the I and Q routes, mixer inputs included, under about 15 fF. At code 0 the LO runs about 15% higher than at code 8, and the phase per fF rises with it.

## Phase-noise estimate

The phase noise is a Leeson estimate, because ngspice has no periodic noise analysis, and its row is a stretch goal that gates nothing. The `pnoise` bench takes the Q and parallel resistance of tank I with both cores off from a `.ac` run, and the tank amplitude and f_osc from a transient. A `.noise` run on a copy of the cores, tails and bias, whose tank nodes are held at vdd through 1 Ohm, gives the device noise current into tank I at f_osc + 1 MHz. The noise factor compares that current with the thermal noise of the cores-off tank resistance.

Beside `l_1mhz_dbc` the bench prints the figures below, so that you can judge the estimate. The values are from the tt run of the sign-off of revision ef0eeab, with the extracted core, at code 8 and mid tune.

| Figure | Meaning | tt |
|---|---|---|
| `l_1mhz_dbc` | Leeson estimate at 1 MHz from the carrier | -113.4 dBc/Hz |
| `tank_q`, `tank_rp_ohm` | Tank I with both cores off, as the estimate uses it | 6.08, 748 Ohm |
| `noise_factor` | One plus the device noise over the tank's thermal noise | 13.3 |
| `q_loaded_on`, `rp_loaded_on_ohm` | Tank I of the copy with its loads and the cores biased, the switching pair's transconductance taken out | 4.28, 514 Ohm |
| `f0_on_ghz` | Frequency where that tank's susceptance crosses zero | 2.3304 GHz |
| `f_offset_mhz` | f_osc less `f0_on_ghz` | +92.7 MHz |
| `tank_phase_deg` | Phase of that tank's impedance at f_osc, negative above resonance | -18.5 deg |
| `share_switch` | Switching pairs and their gate-bias resistors | 44.5% |
| `share_injection` | Injection pairs with their lag and bias resistors | 39.5% |
| `share_tail` | Tail current sources | below 0.0001% |
| `share_bias` | Bias block, body-bias generator, reference resistor and well parasitics | below 0.0001% |
| `share_tank` | Thermal noise of the cores-off tank resistance, bank and varactor devices | 16.0% |
| `share_other` | Every other source, such as the row-end dummies, the replica junction and the bench's own sources | below 0.0001% |

The shares split the density of the noise current into tank I at f_osc + 1 MHz, the tank's thermal noise included, and add to 100%. Each noise source is assigned by its nets in ngspice's flattened netlist, and the bench fails when the sources do not add up to the total of the `.noise` run within 1%.

With the cores biased, tank I has about 30% less Q and resistance than with the cores off, and the estimate does not use these values. The QVCO runs 93 MHz above the biased tank's resonance, 0.34 of its half bandwidth f0/(2Q), because the injection pair is half the switching pair's width and its gate lags by about 35 degrees.

The estimate leaves out the following:

- Cyclostationary noise. The pairs switch over each cycle, so their noise is modulated, while `.noise` sees every device at the balanced operating point.
- Up-conversion of the tail's noise. At the operating point the tail's noise is common mode and cancels in tank I, which is why `share_tail` is close to zero. While oscillating, tail noise near 2 f_osc is converted into phase noise, and tail noise at low frequency moves the amplitude and, through the varactors, the frequency.
- Flicker noise. Leeson's formula is applied without a 1/f^3 region, so a flicker corner near or above 1 MHz would raise the phase noise at that offset.
- AM-PM conversion. Amplitude noise is turned into phase noise by the voltage dependence of the varactors, the bank and the pairs' capacitances.
- The coupling. The tanks run off resonance, where the slope of the tank's phase against frequency, which sets how noise turns into phase, falls by the square of the cosine of `tank_phase_deg` (10% at 18.5 degrees). Tank Q of the copy is held, so noise that reaches tank I from the Q core through the injection pair is missing, as is any correlation between the two cores.
- The biased tank. The estimate uses the cores-off Q and resistance. The bank and varactor devices are counted twice, with their loss in the tank resistance and their channel noise among the devices (1.8 points of `share_tank` at tt on the 2.5 nH core of revision bb74b63, a scratch sort of that run's sources).
- Large-signal values. The tank figures are small-signal at the operating point, so the offset from resonance also holds the shift of the capacitances under the large swing, not only that of the coupling.

## Frequency against code and tune

![Frequency against vtune for every code](frequency.png)

The curves are the real-number model's frequency grid printed by the `model` bench at tt in the same sign-off run, whose fresh fit equals `model/params/tt.svh` (`params_drift_pct` 0). Every pair of adjacent codes overlaps in fine tune at every corner, so any frequency between the ends can be reached.

## Swing over the corners

![Swing at each corner](corners.png)

## Start-up

![Start-up at ss_cold, code 15, maximum tune](startup.png)

## Forward body bias

The wells of the switching and injection pairs sit one junction voltage above the tail, at about 0.15 uA a well: 0.60 to 0.61 V at ss_cold and 0.24 to 0.25 V at ff_hot. `make fbb-compare` ran `startup` and `lo` at ss_cold and ss_hot, code 15 and maximum tune, on the extracted core of revision 53ada47, with the design's well bias and with each well tied to vss in the bench:

| Corner | Wells | t90 (ns) | Loop gain | Swing (mVpp) | Tail (V) | Cascode Vds - Vdsat (V) |
|---|---|---|---|---|---|---|
| ss_cold | forward-biased | 3.33 | 3.22 | 953 | 0.644 | 0.385 |
| ss_cold | tied to vss | 2.66 | 3.51 | 944 | 0.436 | 0.177 |
| ss_hot | forward-biased | 3.86 | 2.58 | 936 | 0.564 | 0.170 |
| ss_hot | tied to vss | 3.40 | 2.65 | 924 | 0.457 | 0.051 |

Forward bias raises the tail by 0.11 to 0.21 V. At ss_hot that keeps the tail cascode 0.17 V above saturation, against 0.05 V with the wells tied to vss. It does not add loop gain, shorten start-up or add swing in this design.

A design without forward bias would raise its pair gates instead. The same target, on revision bc78be3, also runs the wells tied to vss with the pair gates moved to the vbg tap (0.76 vdd, in a generated copy of the bias cell): the cascode then keeps 0.161 V at ss_hot, the loop gain reads 2.69 at ss_hot and 3.51 at ss_cold, and the largest stress at ff_cold is 1.78 V against the design's 1.85 V. With the wells tied the band moves up by 0.4 to 1.4%, so it would have to be centred again. What forward bias buys here is therefore about 0.1 V of tail headroom at the same gate bias, which a ladder tap can also give. One point of that comparison (ff_cold, code 0, minimum tune, wells tied) does not settle in the bench, because the well bypass MIM then loads the tail, so the target ends with an error.

## Band selection

The bank code must be chosen once after power-up, and again when the temperature has moved far enough for fine tune to run out. To select the band:

1. Release `rst_n` while `clk_ref` runs, with the LO enabled so that `lo_div` toggles.
2. Set `target_count` to round(f_target x 3.2e-6), where f_target is the wanted LO frequency in Hz (7680 at 2.400 GHz).
3. Raise `start`. `busy` and `tune_min` rise on the next `clk_ref` edge.
4. While `tune_min` is high, hold vtune at 0.2 V. It must get there within 10 us of `tune_min` rising.
5. When `done` rises, read `lo_dead` and `out_of_band`. If both are low, `code` holds the chosen code. Release vtune to the PLL, which then locks by fine tune.

The search waits 400 reference cycles (10 us) for vtune to reach its minimum, then tries each bit from the most significant. For each trial it waits 8 cycles (200 ns) for the bank to settle, against the 24.5 ns of the `codestep` run at ss_cold. The step from 15 to 0 is slower at ff_cold, where the frequency overshoots, and the 200 ns wait covers it too. Each trial then counts `lo_div` over 4096 cycles (102.4 us). It keeps the largest code whose count reaches target_count plus 5/1024 of it, which puts the chosen code's top frequency at least 11.6 MHz above the target. That is 0.18 of the largest step at any corner, and one count is 0.013% of the frequency. The count crosses from the `lo_div` domain to `clk_ref` on levels: the window is synchronised into the counter's domain, and the counter's running flag comes back through two flip-flops, so the count is static when it is sampled. A whole search takes 420.7 us. A search that reaches code 0 gives code 0 a trial of its own, to tell a target at the top of the band from one above it, and takes 523.4 us (figures `search_us` and `search_code_0_us` of the `bandsel` bench, Icarus).

`target_count` is read once, on the `clk_ref` edge that sees `start` rise. A rising edge of `start` while `busy` is high is ignored, and the search keeps its first target. Asserting `rst_n` during a search ends it at once with every output low and `code` at 0.

### Failed searches

Every wait in the search is bounded, so a search always ends with `done`. A search that fails raises one of two flags, which stay high until the next start:

| Flag | Raised when | `code` | Search ends |
|---|---|---|---|
| `lo_dead` | `lo_div` stops for 32 reference cycles (800 ns) at any time during the search, or the counter's running flag is still high 32 cycles after the window closed | 8 | within 36 reference cycles (0.9 us) of the last `lo_div` edge, or of `start` if `lo_div` does not run |
| `out_of_band` with code 15 | code 15 still clears target_count plus the margin, so the target lies below the band | 15 | after the usual 420.7 us |
| `out_of_band` with code 0 | code 0 does not clear target_count plus the margin, so the target lies above the band | 0 | after 523.4 us |

`out_of_band` means that the search cannot place the target with its margin. Fine tune may still reach a target just outside the band from code 15 or code 0, and the PLL's lock then decides.

The search watches `lo_div` through bit 3 of a free-running counter of its edges, which changes every eight edges, at least every 6 reference cycles for an LO above 2.0 GHz. A `lo_div` much slower than 10 MHz (an LO below about 320 MHz) therefore reads as stopped. An LO that never starts holds the counter's reset synchroniser, and the search ends with `lo_dead` 32 reference cycles after `start`, before any window opens. In the `bandsel` bench the search ended at most 0.838 us after `lo_div` stopped (figure `lo_dead_us`, Icarus).

The counter in the `lo_div` domain is held in reset whenever `busy` is low, so a count left by a window in which `lo_div` stopped does not carry into the next search. You can raise `start` again after `lo_dead` at any time. If `lo_div` is still stopped, that search also ends with `lo_dead`.

The `bandsel` bench runs 17 targets from 2.40 to 2.48 GHz on the model fitted at each of the five corners, in Icarus and in Verilator, and checks the chosen code and that fine tune reaches the target from it. It then runs eleven cases on every corner's model and checks every output after each: targets 5% below and above the band, `start` raised while busy, `lo_div` stopping 20 us and 130 us into a search and as the first window closes, `lo_div` coming back only after the next search has started, a search once `lo_div` runs again, an LO that never starts, `rst_n` asserted in the first window, and a search after that reset. Its figures are in the table above (rows `bandsel_bench` and `bandsel_reset`), with the flow's below.

The IP has no transistor-level prescaler yet. The divider to LO/32 is part of the model only, so a product must add one.

## Logic implementation

`rtl/bandsel.sv` goes through the stock OpenROAD flow for sky130hd (`make flow`), with a slow (ss, 100 C, 1.60 V) and a fast (ff, -40 C, 1.95 V) corner and a 5% derate.

The flow's figures are the last rows of the electrical table (rows `flow_setup`, `flow_hold` and `flow_drc`). The routed block holds 558 cells in 6031 um2 (`tclsh benches/flow.tcl` on revision 51a3974, the same flow as `make flow`).
