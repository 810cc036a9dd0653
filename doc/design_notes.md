# Design notes

Each entry is a failure met while the circuit was brought up, with its cause and fix. Figures name the run that gave them. Runs are `signoff sim signoff/insphase.toml BENCH --corner CORNER --samples 0` at the point given. The entries up to the rotation check are from the first circuit, on the schematic. The later ones are from the five-corner repairs and the drawn core, and say whether the core was schematic or extracted.

## Replica junction from the kit's n+/p-well diode
The first operating point put the well 0.23 V below the tail, and a current source into a lone `diode_pw2nd_05v5` stalled ngspice for ten minutes. A DC sweep of that diode (100 um2) read exactly 0 A from -0.5 V to 0.5 V and 2^-16 A at 0.6 V, so its current is quantised in ngspice 45 and it cannot set a well voltage at 0.4 uA. The replica junction is now the source and drain of a gate-off `nfet_01v8` (100 um2 of n+ in the same p-well), whose BSIM4 junction model is smooth. It is the same junction as the pair's sources, which suits a replica. The well then settles 0.60 to 0.64 V above the tail at ss_cold and 0.23 to 0.27 V at ff_hot (`lo` and `body` runs).

## Transient from a zero state
A `tran ... uic` run from all-zero node voltages ran for eleven minutes without finishing, because every bias and bypass capacitor charged from 0 V at picosecond steps. Benches take the operating point first and start the oscillation with the kick.

## No fixed tank capacitance
The first `lo` run at tt, code 8 and mid tune, oscillated at 4.00 GHz with 1.79 V differential peak on the tank. The blocks add only about 0.63 pF a side, against the 1.73 pF that 2.42 GHz needs with 2.5 nH. `lc_core` now carries a differential trim MIM (two 11.43 um plates in opposite directions, about 0.54 pF between p and n, so about 1.1 pF a side). Code 8 at mid tune then runs at 2.413 GHz.

## Corner spread wider than planned
With a 43.5 fF step and a 44 um varactor, code 15 at maximum tune reached 2.354 GHz at ff_hot (limit 2.35), and the spread of code 8 was +6.0% and -5.2% against the plan's +5.4% and -3.8%. The bank unit grew from 4.85 to 4.95 um (45 fF step) and the varactor from 44 to 48 um. The ends are now 2.333 GHz at ff_hot and 2.579 GHz at ss_cold.

## On-state bank switch above 2.0 V
At ff_hot the switch of an on bit saw 2.13 V from gate to drain (code 8, mid tune). Its gate sits at vdd (1.98 V) and its bank nodes, held at 0 V only through 100 kOhm, ripple with the tank's common mode at twice the carrier. The on-state level is now `von`, a tap of the bias ladder at vdd/10, so the switch keeps 0.18 V of margin. The worst stress at ff_hot is now 1.67 V.

## Body-bias headroom at ss_cold
With the pair gates at 1.26 V, the tail sat at 0.70 V and the well at 1.38 V at ss_cold, code 0, leaving bbgen 0.24 V against the 0.3 V budget. The gate-bias resistor was cut from 40 to 36 um (1.13 V at tt). In the full sign-off run the tail then sits at 0.43 to 0.60 V over the three corners and the bbgen headroom is at least 0.35 V.

## Noise analysis after a save
In `pnoise`, a `noise` analysis that ran after `save` found no data, and the noise vectors live in the first of the two plots that `noise` makes. The noise run now needs f_osc from the transient, so the deck clears the save with `delete all` before `noise` runs, and selects the spectral-density plot by name.

## Vector names that shadow nodes
In `body`, `let well_i = v(well_i)-v(tail_i)` made every later `v(well_i)` read the difference, so the headroom came out wrong. Differences now get their own names before the columns are written.

## Reverse-rotation bench forced at the wrong frequency
The first `reverse` bench forced Q to lead at a fixed 2.42 GHz. At ss_cold, where code 8 runs at 2.29 GHz, the forced tanks reached only 0.59 V differential peak against 0.91 V free-running, so the bench did not start from full amplitude. The forcing frequency now follows the corner (2.29, 2.41 and 2.55 GHz, picked by the supply), and the forced tanks reach 0.98 to 1.24 V. `lo_post.tcl` also measures the tank lag in the forced window (20 to 30 ns) as `forced_lag_deg`, and the row `reverse_forced` requires 265 to 275 degrees, so a bench that fails to reverse the rotation fails its row instead of passing `reverse_recovery` trivially. In every corner the Q-leading tanks fell to 0.4 to 0.5 V in the 8 ns after the release and turned to I leading 18 to 23 ns after it, so the planned lag was kept.

## Rotation with the kick on tank Q
`make rotation` ran code 8 at mid tune at tt with the kick on tank Q and of the opposite sign. It gave `lag_deg` = 89.998 and 2.4137 GHz, the same rotation and frequency as the kick on tank I (89.998 and 2.4137 GHz).

## Pair gate bias from a current into poly
The pair gates were biased by a pfet current into a res_high_po, so the gate fell at the fast corners, where the resistor is low, just where the gate-drain voltage is highest (2.22 V at ff_hot, 2.30 V at ff_cold). The gates now take 0.78 vdd from the bias ladder (1.26 V at 1.62 V, 1.55 V at 1.98 V). On the schematic at all five corners (`lo`, 25 points, `--samples 0`) the switching pair then peaked at 1.55 V and the worst device at 1.90 V (a bank switch, below).

## Bias cascode in triode
The cascode diode `xmcb` (4/2) put vcasc at 0.92 V, so `xmr` and the tail bottoms ran at Vds 0.09 to 0.12 V against Vdsat 0.12 to 0.15 V at the operating point, and `xmn2` carried 64 uA instead of 50 uA. A 2.6/2 diode gives 1.03 to 1.11 V. At ss_hot, where the forward bias is only 0.26 to 0.29 V, the tail cascode was then still in triode at the operating point (Vds 0.17 V against Vdsat 0.19 V) and 0.016 V above saturation when oscillating, so the cascode now runs at half the bottom's current density (192 fingers) and the pair gates were raised. Every mirror and cascode device is now at least 0.02 V above saturation at every corner (`mirror_margin_v`, full sign-off run).

## Stress of an on bank switch
With the extended stress row, the worst device at ff_cold, code 8, was the on switch of bit 3, 1.90 V gate to drain, because its gate sits at 1.98 V and its nodes at von (0.1 vdd) ripple with the tank's common mode. von is now 0.15 vdd.

## Mixer load below threshold
The mixer switches' gates sat at 1.0 V, below threshold. A replica switch from the load's source level, fed with 400 uA, now sets them 0.15 V (tt), 0.15 V (ss_cold) and 0.17 V (ff_hot) above threshold (operating points of the replica, `--schematic` scratch deck).

## Band after the wire loads came off
Removing the estimated wire loads from `qvco_core` and lowering the tail current left code 15 at maximum tune at 2.3502 GHz at ff_hot (limit 2.35) while code 8 ran at 2.417 GHz at tt: the ratio between the two was too small for both rows. The bank unit grew from 4.95 to 5.45 um (step about 54 fF) and the varactor from 48 to 58 um, with a smaller trim capacitor. On the schematic the ends were then 2.335 GHz (ff_hot) and 2.752 GHz (ss_cold), with code 8 at 2.455 GHz (tt).

## Extracted core 7 to 9% low in frequency
The first extracted run put code 8 at 2.283 GHz (tt), code 0 at minimum tune at 2.504 GHz (ss_cold, below the 2.53 GHz of `f_top`) and code 15 at 2.175 GHz (ff_hot). Magic found about 267 fF on each tank node, ten times the old wire-load estimate: the spines, the cross-coupling and injection wires with their shields, and the MIMs' bottom plates. The trim capacitor fell from 10.55 to 9.05 um a plate.

## Well bias of the extracted core at ss_cold
On the extracted core the well sat 0.41 V above the tail at ss_cold (0.62 V on the schematic). Magic gives a device whose source and drain are one net (the row-end dummies and the replica, all on the tail) the net's whole diffusion on one terminal and `as=0 ps=0` on the other. The PDK's BSIM4 cards use `permod=1`, which takes the gate width off the perimeter, so these junctions get a negative sidewall perimeter. Setting only those entries to one finger's area and perimeter, in a scratch copy of the extracted netlist, put the well back at 0.67 V above the tail at the operating point (ss_cold, code 0, scratch `op` deck). The replica's drain is now a floating n+ island and the dummies' outer strips float too, so no device in the wells has its source and drain on one net. An operating point at ss_cold with 1 uA into the well then gave 0.71 V above the tail on the extracted core against 0.70 V on the schematic. The varactors keep shared source and drain nets (`as=0 ps=0` on 116 extracted fingers), with their junctions reverse-biased to vss.

## Start-up of the extracted core at ss_hot
At ss_hot, code 15 and maximum tune, the extracted core grew only by 1.4 times every 5 ns from the kick and had not settled at 50 ns, because the extra tank capacitance lowers the frequency and with it the inductor's parallel resistance. The switching pair grew from 24 to 33 um and the injection pair from 8 to 11 um, at the same tail current.

## Small-signal loop gain
The `startup` bench prints `loop_gain`, the ratio of the cores' small-signal transconductance Gm to the loss G of the loaded tank I. A parallel tank with a negative conductance grows as exp(sigma t) with sigma = (Gm - G) / 2C, so Gm / G = 1 + 2 sigma R C = 1 + 2 Q sigma / omega0. Before its transient the deck runs an `.ac` sweep with the reference current off, so both cores are off, and drives tank I differentially with a 1 A source that is silent in the transient. The post script takes R as the peak of |Z|, omega0 at that peak and Q from the 3 dB bandwidth. R drops out of the result (2 Q sigma / omega0 is sigma / (pi B), with B the bandwidth in hertz), so the figure rests on the growth rate and the bandwidth.

The growth rate sigma is the slope of a straight line through the log of the half-cycle peaks of tank I. After the 100 ns run that gives `t90_ns`, the deck runs 30 ns again with a thousandth of the kick and writes that record to `growth.txt`. The window runs from three times the small kick's level (the larger peak of the first whole cycle after it) to a tenth of the final amplitude of the full run, which keeps it clear of the kick's own transient and of the limiting. The script fails when the window holds fewer than four cycles, or when the growth rates of its two halves differ by more than a fifth of the whole window's rate. The tank's capacitance is taken with the cores off, which makes the figure read slightly low (a tank with Gm = 2G reads 1.98 in the measurement tests).

The first form of the fit used the 10 mV kick itself and stopped at a quarter of the final amplitude. On the old core, one run at ss_hot, code 15, maximum tune (revision 809cef0, `signoff sim signoff/insphase.toml startup --corner ss_hot --samples 0 --at code=15 --at tune=1`) read 1.175, with R 340 Ohm, Q 5.19 and 0.218 per ns of growth, against the design review's estimate near 1.1. On the 4 nH tank the envelope grows by about three times a cycle, so that window held only two or three cycles and the fit failed. A run with a tenth of the kick still held three. In the growth record of a scratch run at ss_cold (wider pairs, 3.0 mA a core at code 15), the rate rose through about two cycles while the kick set up the quadrature mode, held between 2.95 and 3.12 per ns from 0.4 mV to 0.13 V, and fell above that as the pairs limit. A thousandth of the kick (about 12 uV on the tank) gave clean peaks, and a tenth of the final amplitude ends the fit before the limiting.

## Loop gain, coupling and range at the weak corner
The drawn core of revision 3c46cc2 met every row, but at ss_hot, code 15, maximum tune its loop gain was 1.18 (section Small-signal loop gain) and its tank reached 0.34 V. Its 340 Ohm tank was 78% inductor, so the tank's resistance came first from the inductance. The inductor is now 4 nH a side at the same Q of 8 at 2.44 GHz (7.665 Ohm). The trim MIM fell from 9.05 to 4.7 um a plate, the bank unit from 5.45 to 4 um (a step near 28 fF a side) with 8 um switches, and the varactor grew from 58 to 78 um with 26.5 um MIMs. The cores-off tank at that point is now about 580 Ohm. A narrower range with a larger varactor share keeps code 8 at mid tune in the band while both ends keep similar margins: with the binary bank alone, a range narrow enough for margins of 3.5% at each end put code 8 near 2.38 GHz at tt.

Each core's tail is switched by the code pins. A base of 1.4 mA, set by 56 fingers of the bias block's 25 uA reference finger, is always on. Segments of 2, 4, 8 and 40 fingers join the shared cascode through nfet switches gated by `code0` to `code3`, which gives 2.4 mA at code 8 and 2.75 mA at code 15. The pairs are wide for their current (switching 66 um, injection 33 um), so that the loop gain at the slow corners comes from transconductance per ampere while the amplitude at ff_cold, which the current sets, stays inside the stress limit. The injection pair is half the switching width, and its gate lags by about 35 degrees (0.74 kOhm against about 60 fF). The pair gates sit at 0.69 vdd.

These steps led there. Each row is one or a few single runs (`signoff sim`, one corner, one point). Steps 2 to 5 ran on a scratch copy of the merged extraction in which the pairs, the cross-coupling and injection MIMs and the lag resistor were resized before the row was redrawn. Those copies leave out the wiring of the longer row, which later took about 33 fF a side and cost 0.4 um of trim plate.

| Step | Change | Loop gain, ss_hot, code 15, maximum tune | Stress, ff_cold (V) | Quadrature sensitivity (deg) | Finding |
|---|---|---|---|---|---|
| 0 | 2.5 nH core, 2.4 mA fixed tail (revision 809cef0) | 1.18 | 1.72 in the window | 0.63 (review) | tank 0.34 V at ss_hot |
| 1 | 4 nH, smaller bank and trim, 74 um varactor, tail 1.5 to 3.0 mA, gate tap 0.71 vdd | 2.12 | 2.03, code 15, minimum tune | 0.855 | stress over 2.0 V, and a weaker coupling than before |
| 2 | switching 66 um, injection 44 um, lag 0.26 kOhm (about 12 degrees), scratch | fit refused | 1.84 | 0.092 | two modes grow together, and at code 0 the tanks do not lock |
| 3 | injection 33 um, scratch | fit refused | 1.89 | 0.066 | code 0 still unlocked |
| 4 | lag 0.74 kOhm (about 35 degrees), scratch | 2.98 | 1.93 | 0.159 | locked at every code |
| 5 | tail 1.4 to 2.525 mA, scratch | 2.60 | 1.76 | 0.169 | swing 690 mVpp at ff_hot, code 0, maximum tune |
| 6 | drawn at step 5, tail 1.6 to 2.35 mA, gate tap 0.69 vdd, 3.4 kOhm ladder (sign-off run of revision c04f12f) | 2.30 | 1.71 | 0.256 | phase-noise estimate -111.0 dBc/Hz at ss_hot |
| 7 | bank bias resistors 19 to 34 kOhm | | | 0.258 | -111.3 dBc/Hz |
| 8 | tail 1.8 to 2.55 mA | 2.44 | 1.76 | 0.245 | -111.8 dBc/Hz |
| 9 | tail 2.0 to 2.75 mA (sign-off run of revision 0526923) | 2.59 | 1.85 | 0.234 | -112.3 dBc/Hz, but bbgen keeps 0.26 V under vdd and its outputs 0.05 V above saturation at ss_cold, code 0 |
| 10 | tail 1.4, 2.4 and 2.75 mA at codes 0, 8 and 15, bbgen outputs of one unit finger fed 6.25 uA (revision 53ada47) | 2.58 | 1.85 | 0.235 | every target met (table below) |

The coupling works against the tanks' mismatch. In a parallel QVCO the quadrature error for a relative tank offset dC/C grows as Q dC/C over the injection strength m, and a lag in the injection trades part of m for mode selection. At a third of the switching width (step 1) 0.1% on one tank gave 0.86 degree. Two thirds with little lag (step 2) cut that tenfold but let the reverse mode grow too, which the loop-gain fit refused as a growth rate that fell 22% within the window and which left code 0 unlocked. Half the width with 35 degrees of lag keeps the rotation decided at every corner and code and reads 0.23 degree. The forced reverse start of the `reverse` bench needed twice its old drive (40 V through the 5 fF kick capacitors) and each corner's new code-8 frequency to hold Q leading against the stronger injection.

The targets, on the extracted core. The sign-off figures are from the run of revision ef0eeab (`signoff run signoff/insphase.toml`, every row passed), and the crossings' from `make crossings` on revision 8511963, whose circuit is the same (crossings record).

| Figure | Before | Target | Now | Where |
|---|---|---|---|---|
| Loop gain, code 15, maximum tune | 1.18 at ss_hot | at least 2 at ss_hot, ss_cold and the crossing ff, 1.98 V, 105 C, res and cap high | 2.58 at ss_hot, 3.22 at ss_cold, 2.63 at the crossing | least of the seven crossings 2.63 |
| Tank amplitude, ss_hot, code 15, maximum tune | 0.340 V | at least 0.5 V | 0.984 V | |
| Swing, every corner and point | 602 mVpp | at least 700 mVpp | 711 mVpp | ff_hot, code 0, maximum tune |
| Quadrature sensitivity (row `quad_sensitivity`) | about 0.63 deg | at most 0.3 deg | 0.235 deg | tt, code 15, mid tune |
| Phase-noise estimate at 1 MHz | -110.6 dBc/Hz at ss_hot | at most -112, aim -114 | -112.3 to -113.9 dBc/Hz | worst ss_hot; the aim is missed |
| f_bottom and f_top margins | 2.8% and 8.3% | each at least 3%, within 2% of each other | 3.8% (2.260 GHz, ff_hot) and 5.1% (2.658 GHz, ss_cold) | |
| Supply current at tt | 8.80 mA | at most 11 mA | 9.46 mA | code 15, minimum tune |
| `device_stress` through the whole record, and `code_step_stress` | 1.72 V in the window | at most 2.0 V, aim 1.9 V | 1.85 V and 1.80 V | ff_cold, code 15, minimum tune; ff_cold code steps |
| bbgen headroom and output margin, ff_cold, code 0 | 0.187 V and 0.022 V | at least 0.3 V and 0.1 V | 0.342 V and 0.272 V (least anywhere 0.317 V and 0.254 V) | |
| Well above the tail at -40 C | 0.695 V at ss_cold | 0.55 to 0.65 V | 0.600 to 0.613 V at ss_cold, 0.606 to 0.625 V at ff_cold | 0.622 V at the crossing ff_cold with res and cap high, 0.589 V at ss_cold with res and cap low |
| `mirror_saturation` | 0.021 V | at least 0.05 V | 0.055 V | ss_cold, code 15, maximum tune |
| `code_settling` | 26.2 ns, pending | at most 25 ns | 23.8 ns | ss_cold |
| Every other row | met | met | met | |

The loop gain of 2 was first reached by current alone (step 1), which took the stress at ff_cold over 2.0 V, because the amplitude there follows the current while the loop gain at ss_hot follows the transconductance. Widening the pairs raised the transconductance per ampere by about a quarter (66 against 33 um at the same current, DC sweeps of one device at ss_hot), so the same loop gain needs less current and less amplitude at ff_cold.

The cold well bias came down by cutting the body-bias current. At ss_cold the well sits 0.69 V above the tail at 0.6 uA a well and falls by about 29 mV a decade of current (a DC sweep of one core's wells, schematic): about 0.15 uA gives 0.60 to 0.61 V. The well's drift over the window of the `body` bench stays under its 2 mV bound. At this current the replica's small-signal resistance against the well's capacitance is a time constant of some hundreds of nanoseconds (an estimate from the junction's slope, not a run), so the well follows a change of the tail through its 1.8 pF bypass, not through the replica. The body current is 0.31 uA at ff_hot.

The tank's amplitude now runs from 0.76 V (ff_hot, code 0, maximum tune) to 1.29 V (ff_cold, code 15, minimum tune), against the plan's 0.5 to 0.9 V, and the stress at those points stays at or under 1.85 V.

### Phase noise
At ss_hot, code 8, mid tune, the switching pairs give 44% of the noise current into tank I, the injection pairs 39% and the tank's own losses 17% (`pnoise` of revision ef0eeab). The 4 nH tank raised the carrier's power at a given current, but with the wider pairs the noise factor was about 10 at ss_hot, so the first circuit on this tank read -111.0 dBc/Hz there, against -110.6 on the 2.5 nH core. The bank's off-state bias resistors then took about a fifth of the tank's resistance at code 8 (each off unit's MIM, 2 kOhm at the carrier, puts its 19 kOhm almost straight across the tank). At 34 kOhm the cores-off Q at ss_hot rose from 5.54 to 5.67 and the estimate to -111.3 dBc/Hz. More current at code 8 (2.0, 2.2 and then 2.4 mA a core) brought it to -111.8 and -112.3 dBc/Hz, each step about 0.5 dB. The aim of -114 dBc/Hz is reached only at ss_cold (-113.9). The estimate still takes the pairs' noise at the balanced operating point, which counts their full transconductance for the whole cycle.

## Off bank bit at ss_cold
The row `code_settling` (at most 25 ns at ss_cold) was missed after four recorded attempts and is met since the fifth. Each was a `codestep` run at ss_cold, mid tune.

| Attempt | Bank and bias | Result |
|---|---|---|
| 1 | low-threshold pull-up 0.42/0.5, 100 kOhm bias resistors, 94 kOhm ladder (schematic) | frequency 0.11 step from its final value 21 ns after 15 to 0 (30 ns windows), an off node still 0.28 V below vdd/2 at 110 ns |
| 2 | pull-up 1/0.5, 28 kOhm bias resistors (schematic) | 0.106 step off at 21 ns after 15 to 0 |
| 3 | ladder cut to 6.6 kOhm, windows 40 ns | 26.4 ns on the schematic, 26.8 ns on the extracted core |
| 4 | bias resistors 19 kOhm (extracted core) | 26.3 ns on 15 to 0, 19.8 ns on 0 to 15, 0 ns on 1 to 0 |
| 5 | 4 nH tank with the half-size unit, ladder at 3.4 kOhm (5.73 um segments), 2 pF on vmid and von (extracted core) | 23.0 ns on 15 to 0 (sign-off run of revision c04f12f), 23.2 ns with the bias resistors at 34 kOhm (revision 0526923) |

Two causes were found. An off node is pumped below ground by the tank swing through its capacitor, which forward-biases the switch's junction until the bias resistor has recharged it, and a full-scale step pulls fifteen units' nodes from von to vmid, which the ladder must restore. The slowest case is the full-scale step to code 0, when all fifteen units turn off at once. On the 4 nH tank with the 6.6 kOhm ladder the step no longer settled in its 40 ns window (0.13 step off at 28 ns, scratch core of wider pairs): a copy of the deck that saved the bias nodes showed vmid falling from 0.81 to 0.45 V at the step and recovering with a time constant near 8 ns, the frequency following it, because the larger swing pumps the off nodes harder. The stiffer ladder and bypass hold vmid above 0.59 V, and the off-state junction capacitance, which sets the bank's off residue, then settles within the row. The band-select search waits eight reference cycles (200 ns) after each code change.

## Finger-merged extraction
Magic extracts every finger of the core as a device of its own, 428 MOSFETs in all, and most of the run time of a `lo` point went into them. `make layout` now extracts the core from its `.mag` views with capacitance and coupling but no resistance (`layout/extract.tcl`), and `scripts/merge_fingers.tcl` joins the fingers that share gate, bulk, model, length and the same two diffusion nets into one device with the summed width, areas, perimeters and `nf`. Magic's own merge writes `m=`, which would give all copies one mismatch draw, so the step refuses any `m` and the kit's mismatch term, which scales with the total width, sees the same device as before. The merged netlist holds 172 MOSFETs, the other 154 devices and all 1761 parasitic capacitors, and signoff simulates it through the core's `extracted` key after checking it against the schematic and Magic's capacitance.

One `lo` point at tt, code 8, mid tune, both with KLU, run side by side with one thread each (`signoff sim signoff/insphase.toml lo --corner tt --samples 0 -j 1 --at code=8 --at tune=0.5`):

| Core netlist | MOSFETs | Run time (s) | Frequency (GHz) | Tank amplitude (V) | Swing (mVpp) | Phase error (deg) |
|---|---|---|---|---|---|---|
| signoff's own extraction, every finger | 428 | 50.0 | 2.4337 | 0.6935 | 766.6 | 0.002 |
| fingers merged | 172 | 28.8 | 2.4336 | 0.6929 | 767.1 | 0.008 |

The frequency moved by 0.004% and the tank amplitude by 0.1%. At code 8 with tune 0 and 1, in a run of the same two netlists with twelve simulations sharing the 8 cores, the frequencies agreed within 0.005%, the tank amplitudes within 0.4% and the swings within 0.05%, and the merged point took 61 s against 94 s.

## Mismatch on the extracted core
`make mismatch` ran 48 fixed seeds at tt, codes 0 and 15, and 16 seeds at ss_hot, code 15, all at mid tune, on the finger-merged extracted core of revision 7fad018 (the sweep's own run, 11 min with five jobs). The fundamental is the lag of Q's fundamental behind I's less 90 degrees, which is the figure the mixer sees and the one `phase_error_deg` judges. The rising and falling figures are the same lag taken from zero crossings, which `edge_error_deg` judges.

| Point | Figure | Samples | Mean | Sigma | Worst | Worst sample |
|---|---|---|---|---|---|---|
| tt, code 0 | fundamental (deg) | 48 | -0.059 | 0.762 | +1.973 | 45 |
| tt, code 0 | rising crossings (deg) | 48 | -0.147 | 0.745 | +1.590 | 45 |
| tt, code 0 | falling crossings (deg) | 48 | +0.015 | 0.980 | +2.382 | 45 |
| tt, code 0 | offset, I and Q (mV) | 48 | -0.068, +0.932 | 2.372, 2.564 | -6.350, -5.323 | 41, 26 |
| tt, code 15 | fundamental (deg) | 48 | -0.013 | 0.768 | +2.256 | 45 |
| tt, code 15 | rising crossings (deg) | 48 | -0.151 | 0.912 | -2.347 | 3 |
| tt, code 15 | falling crossings (deg) | 48 | +0.125 | 1.279 | +3.066 | 41 |
| tt, code 15 | offset, I and Q (mV) | 48 | +0.026, +1.111 | 3.395, 3.276 | +7.553, -7.500 | 36, 26 |
| ss_hot, code 15 | fundamental (deg) | 16 | +0.022 | 0.542 | +1.380 | 5 |
| ss_hot, code 15 | rising crossings (deg) | 16 | +0.020 | 1.367 | -3.323 | 3 |
| ss_hot, code 15 | falling crossings (deg) | 16 | +0.028 | 1.381 | +2.636 | 3 |
| ss_hot, code 15 | offset, I and Q (mV) | 16 | +0.321, +0.491 | 5.339, 4.499 | -9.623, -9.900 | 8, 11 |

Every sample's fundamental is within the specification's 3 degrees, with a worst of 2.26 degrees. The crossing figure misses 3 degrees in three of the 96 tt runs and one of the 16 ss_hot runs (worst 3.07 degrees falling at tt, code 15, sample 41, and 3.32 degrees rising at ss_hot, sample 3). Those misses are the buffers' output offsets. In sample 41 at tt, code 15, I sits 6.7 mV low and Q 6.9 mV high on a swing of 364 mV peak, so each crossing moves by about a degree, in opposite directions on the rising and falling edges. Its fundamental reads +0.91 degrees, the rising crossings -1.23 and the falling +3.07, whose mean is the fundamental. The waveform of that sample is settled from 10 ns with I leading Q. The sweep's crossing rows are on the pending list. The sign-off rows draw the same seeds as the sweep's samples 1 to 8 (a run of those eight at tt, code 15, gave the same figures to the last digit), and there the crossing figure reads at most 2.35 degrees, so the project row `edge_error` passes on seeds where the sweep shows misses.

The earlier sweep, on the rising crossings of the unmerged extracted core (the revision with the 10 mV kick), read a sigma of 0.985 degrees at code 0 and 1.136 at code 15, with a worst of 2.54 degrees.

### Revision 0c264b2
`make mismatch` ran the same 112 seeds and points on revision 0c264b2 (the common-centroid 16/8 row, 5.73 x 9 um lag resistors and the 76 Ohm buffers), with seven jobs beside a `model` run.

| Point | Figure | Samples | Mean | Sigma | Worst | Worst sample |
|---|---|---|---|---|---|---|
| tt, code 0 | fundamental (deg) | 48 | +0.048 | 0.911 | +2.277 | 40 |
| tt, code 0 | rising crossings (deg) | 48 | +0.024 | 1.112 | -3.209 | 36 |
| tt, code 0 | falling crossings (deg) | 48 | +0.076 | 1.014 | +2.081 | 27 |
| tt, code 0 | offset, I and Q (mV) | 48 | -0.007, +0.063 | 1.127, 1.298 | -2.344, +3.273 | 14, 9 |
| tt, code 15 | fundamental (deg) | 48 | -0.033 | 0.579 | +1.821 | 40 |
| tt, code 15 | rising crossings (deg) | 48 | -0.050 | 0.773 | +2.277 | 40 |
| tt, code 15 | falling crossings (deg) | 48 | -0.019 | 0.674 | +1.664 | 40 |
| tt, code 15 | offset, I and Q (mV) | 48 | +0.039, +0.106 | 0.815, 0.950 | -1.630, +2.486 | 31, 9 |
| ss_hot, code 15 | fundamental (deg) | 16 | -0.155 | 0.450 | -0.865 | 9 |
| ss_hot, code 15 | rising crossings (deg) | 16 | -0.278 | 0.614 | -1.634 | 9 |
| ss_hot, code 15 | falling crossings (deg) | 16 | -0.052 | 0.714 | -1.413 | 12 |
| ss_hot, code 15 | offset, I and Q (mV) | 16 | +0.017, +0.511 | 1.136, 1.238 | -2.128, +3.314 | 14, 9 |

Every fundamental is within 3 degrees (worst 2.28 degrees). The output offsets fell from a sigma of 3.4 and 5.3 mV to at most 1.30 mV. One crossing figure of the 112 misses 3 degrees: tt, code 0, sample 36, whose fundamental alone reads 2.13 degrees, its rising crossings -3.21 and its falling -1.11 degrees, with I 1.80 mV low and Q 1.87 mV high on a swing of 508 mVpp. Its waveform is settled (envelope drift 0.02%) with I leading Q. The sweep's crossing row stays on the pending list with that figure.

The first eight seeds of this sweep gave an RMS of 0.57 degree at code 0 in the group runs below, and the 48 give a sigma of 0.91, so eight seeds said little about the spread here. The targets of this stage against this run:

| Figure | Before (revision 7fad018, or as named) | Target | Revision 0c264b2 |
|---|---|---|---|
| Fundamental's sigma, tt, codes 0 and 15, 48 seeds | 0.76 and 0.77 deg | at most 0.4 deg | 0.91 and 0.58 deg, missed |
| Worst of those 96 | 2.26 deg | at most 1.5 deg | 2.28 deg, missed |
| Fundamental's sigma, ss_hot, code 15, 16 seeds | 0.54 deg | at most 0.4 deg | 0.45 deg, missed |
| Crossing figure, every run | worst 3.32 deg | at most 3 deg | worst 3.21 deg (one of 112), missed |
| Buffer output offset sigma, tt and ss_hot | 3.4 and 5.3 mV | at most 1.5 mV | 0.82 to 1.30 mV, met |
| `quad_load_imbalance`, 10 fF on each Q output, tt and ss_hot, code 8 | 1.62 and 1.79 deg (revision 7f28012) | at most 0.8 deg | 0.53 and 0.61 deg, met |
| Supply current, tt, any code and tune | 9.46 mA | at most 13 mA | 12.38 mA at code 15, maximum tune (run of the buffer change on revision 7f28012's core) |

The fundamental's spread is the one design attempt of this stage on the core (the wide lag resistor, with the common-centroid row), and it stays open with these figures. The group runs put what remains in the tail mirrors and the switching pairs, which were not resized.

## Mismatch: which devices dominate
The eight sign-off seeds at tt, code 15, mid tune, on the finger-merged extracted core, were run again with one group of devices made nominal at a time, by `mult=1e12` on their instances in a scratch copy (in the kit's models `mult` scales only the mismatch term of these devices). The table gives the RMS of the fundamental's error over the eight seeds and the worst crossing figure.

| Group made nominal | Instances | Fundamental RMS (deg) | Share of the variance | Worst crossing figure (deg) |
|---|---|---|---|---|
| none | | 0.818 | | 2.35 |
| switching and injection pairs | 8 | 0.526 | 59% | 2.32 |
| resistors, core and blocks | 87 | 0.738 | 19% | 3.00 |
| tail, bias and bbgen transistors | 12 | 0.747 | 17% | 2.25 |
| MIM capacitors, core and blocks | 86 | 0.797 | 5% | 2.55 |
| other core transistors (bank switches and pulls, varactors, replica) | 164 | 0.814 | 1% | 2.34 |
| buffer transistors | 3 | 0.820 | 0% | 1.89 |

The shares add to about 100%, so the groups act independently. The fundamental's error comes from the core: the switching and injection pairs give about 60% of its variance, and the resistors and the tail mirrors most of the rest, through the two cores' bias and injection strength. The buffers add nothing to the fundamental, but their input pairs set the output offsets, so they dominate the crossing figure (worst 2.35 degrees with them and 1.89 without). An earlier statement that the pairs and the buffers dominate came from five seeds timed on rising crossings, which mixed the two figures.

## Quadrature budget by device group
The eight sign-off seeds at tt, mid tune, codes 0 and 15, were run again on the 4 nH circuit with one group of devices made nominal at a time (`mult=1e12` on its instances in scratch copies of the merged extraction and the blocks, which in the kit's models removes only the mismatch term). The figure is the RMS over the eight seeds of the fundamental's lag less 90 degrees. A share is one less the ratio of the variances, so a negative share means that group's mismatch partly cancelled the others' in these seeds. With eight seeds each share is rough.

| Group made nominal | Code 0, revision 7f28012 | Code 15, revision 7f28012 | Code 0, revision 1f911e2 | Code 15, revision 1f911e2 |
|---|---|---|---|---|
| none | 1.131 | 0.646 | 0.566 | 0.394 |
| switching pairs | 1.137 (-1%) | 0.640 (2%) | 0.425 (44%) | 0.322 (33%) |
| injection pairs and lag resistors | 0.516 (79%) | 0.230 (87%) | | |
| injection pairs alone | 1.055 (13%) | 0.651 (-2%) | 0.787 (-93%) | 0.452 (-31%) |
| lag resistors alone | 0.760 (55%) | 0.315 (76%) | 0.569 (-1%) | 0.411 (-9%) |
| tail mirrors (`tail`) | 0.863 (42%) | 0.571 (22%) | 0.383 (54%) | 0.252 (59%) |
| tail, bias and bbgen | 0.877 (40%) | 0.576 (20%) | | |
| pair gate bias resistors | 1.138 (-1%) | 0.654 (-3%) | | |
| tank MIMs (coupling and trim) | 1.113 (3%) | 0.641 (2%) | 0.569 (-1%) | 0.399 (-2%) |
| bank switches, units and their resistors | 1.140 (-2%) | 0.659 (-4%) | | |
| varactors with their MIMs and resistors | 1.116 (3%) | 0.638 (2%) | | |
| buffers | 1.080 (9%) | 0.600 (14%) | 0.571 (-2%) | 0.413 (-10%) |
| replica, dummies and well bypass | 1.131 (0%) | 0.646 (0%) | | |

Revision 7f28012 is the core of the loop-gain work (12/6 fingers, a 1.41 x 2 um lag resistor). Its errors came mostly from the lag resistors. A 1.41 um wide resistor of 0.74 kOhm has about 0.22 kOhm of head, whose mismatch in the kit's model is 6.3% over the square root of the width, so each resistor varies by about 1.8% and turns its core's injection by about 0.5 degree. Revision 1f911e2 has the common-centroid row (16/8 fingers) and the lag resistor at 5.73 x 9 um (about 0.3% of mismatch), with the 220 Ohm buffers still in place. There the lag resistors no longer count, and the tail mirrors and the switching pairs hold most of what remains.

On revision 1f911e2 every one of the eight errors at code 0 is negative (mean -0.53 degree, standard deviation about the mean 0.22), and at code 15 seven of eight (mean -0.30 degree, 0.24). With the tail mirrors made nominal the mean falls to -0.12 degree at code 0. The cause of this common offset under mismatch is not found. The nominal error at those points is 0.04 degree.

The budget for a standard deviation of 0.4 degree (0.16 square degrees) at tt:

| Group | Budget (square degrees) | Revision 1f911e2, from the table |
|---|---|---|
| tail mirrors, bias and bbgen | 0.06 | about 0.17 at code 0, 0.09 at code 15 of RMS, most of it the common offset |
| switching and injection pairs | 0.06 | about 0.14 at code 0, 0.05 at code 15 |
| lag resistors | 0.01 | none seen |
| tank MIMs, bank, varactors, gate bias resistors | 0.02 | none seen |
| buffers | 0.01 | none seen in the fundamental |

The tail mirrors and the pairs exceed their shares when measured as RMS, which includes the common offset, and meet them when measured about the mean. No larger mirror or longer pair was tried.

### Lag resistor length
The wide lag resistor adds its own capacitance to the injection gate, so its length sets the lag and with it the sensitivity to a tank's imbalance (`quad_sensitivity`, 1.3 fF more on each node of tank I, tt, code 15, mid tune, limit 0.3 degree). Each was run on the common-centroid row with the 220 Ohm buffers.

| Lag resistor | `quad_sensitivity` (deg) | RMS over 8 seeds, code 0 / code 15 (deg) | Frequency at the `quad_sensitivity` point (GHz) |
|---|---|---|---|
| 1.41 x 2 um (before) | 0.268 | 1.131 / 0.646 (12/6 row) | 2.2341 |
| 5.73 x 11.9 um | 0.358, over the limit | not run | 2.2310 |
| 5.73 x 9 um (chosen) | 0.213 | 0.566 / 0.394 | 2.2375 |
| 5.73 x 6.5 um | 0.104 | 0.528 / 0.384 | 2.2443 |

The 9 um resistor keeps the lag nearest the earlier design, whose rotation was already shown at code 0. With it (revision 1f911e2) the kick on tank Q of the other sign read a lag of 89.94 degrees at tt, code 8, `reverse` recovered to 89.94 degrees from a forced 269.97, the loop gain at ss_hot read 2.54 (2.58 before), and the band ends read 2.2556 GHz at ff_hot and 2.6431 GHz at ss_cold.

## Common-centroid core row
A one-dimensional row gives two devices one centroid only if each has an even number of two-finger groups, so the pairs were redrawn as 16 and 8 fingers of 4.13 um (4.125 um is off the 5 nm grid, and Magic drew 4.13 um fingers anyway). The row is `dummy A B B A A B B A Ip In In Ip In Ip Ip In B A A B B A A B dummy`: the right half is the left half turned about the centre with A and B, and Ip and In, exchanged, and the bottom gate tracks run gn, gp, gin, gip while the top ones run gp, gn, gip, gin, each stopping at its own last finger. The script computes the four centroids from its finger positions and stops if any is off the centre. All four sit at the centre. The row and the I and Q cores are drawn alike, and the core grew from 163.76 to 170.76 um wide.

The simple mirror order (`A B B A A B B A Ip In In Ip Ip In In Ip A B B A A B B A`, tracks along the whole row) was DRC and LVS clean but took `quad_sensitivity` to 0.398 degree, over its 0.3 degree limit, with the loop gain at ss_hot 2.512. Putting the old 5 to 7 um model bin back gave 0.384, five orders gave 0.385 to 0.416, exchanging the bottom tracks 0.351 to 0.356, and stopping each track at its last finger 0.296 with the mirror order and 0.266 with the turned one, which was kept. The gate tracks' coupling to the drain bars, not the order, set the figure. The drawing also accepts any gate length from 0.15 to 0.5 um now: scratch builds at l=0.25 passed `signoff/qvco_core.toml`, and at l=0.35 passed DRC and LVS while `core_f_top` read 2.525 GHz, under its 2.53 GHz, from the longer gates' capacitance.

## Buffer phase against its load
Each buffer's phase moved with its load by about omega R for each fF, and at 220 Ohm 10 fF more on each Q output turned the quadrature by 1.62 degrees at tt and 1.79 at ss_hot, code 8, mid tune. The load is now six 5.73 x 6.77 um resistors in parallel a side (76 Ohm at tt, 67 to 89 Ohm over the corners) on a 3.3 mA tail and a 36 um pair. The six wide bodies cut the mismatch of both the heads and the bodies, so the pair's threshold now sets the output offset. Scratch nulling on a bench of the buffer alone, driven by a sine like the tank's, 30 seeds for each buffer:

| Corner | Buffer | All mismatch (mV) | Pair nominal (mV) | Loads nominal (mV) |
|---|---|---|---|---|
| tt | 220 Ohm | 2.28 | 1.86 | 1.24 |
| ss_hot | 220 Ohm | 2.63 | 2.04 | 1.58 |
| tt | 76 Ohm | 0.73 | 0.27 | 0.71 |
| ss_hot | 76 Ohm | 0.94 | 0.29 | 0.92 |

With a fixed current the phase against the load and the least swing trade almost one for one, because the phase follows R at ss_hot and the least swing follows I R at ff_hot, where R is 1.32 times lower. 86 Ohm gave 0.80 degree at ss_hot on the bench alone, and 76 Ohm gives both limits similar margin. A pair at l=0.2 added 17 to 25 fF to each tank node, and a pair of 48 or 64 um added 12 to 27 fF for little less offset. A source follower was worked out by hand only, because it is no better for each mA. The input capacitance seen by each tank node rose by about 7 fF, and the frequency fell by 0.25 to 0.38%.

## Forward bias compared with wells tied to vss
`make fbb-compare` ran `startup` and `lo` at ss_cold and ss_hot, code 15 and maximum tune, on the extracted core of revision 53ada47 (4 nH tank, code-following tail), with the design's well bias and with each well tied to vss through 1 Ohm in the bench.

| Corner | Wells | t90 (ns) | Loop gain | Swing (mVpp) | Tank amplitude (V) | Tail (V) | Cascode Vds - Vdsat (V) |
|---|---|---|---|---|---|---|---|
| ss_cold | forward-biased | 3.33 | 3.22 | 953 | 1.055 | 0.644 | 0.385 |
| ss_cold | tied to vss | 2.66 | 3.51 | 944 | 1.079 | 0.436 | 0.177 |
| ss_hot | forward-biased | 3.86 | 2.58 | 936 | 0.984 | 0.564 | 0.170 |
| ss_hot | tied to vss | 3.40 | 2.65 | 924 | 0.997 | 0.457 | 0.051 |

Forward bias lifts the tail by 0.21 V at ss_cold and 0.11 V at ss_hot. At ss_hot that is what keeps the tail cascode 0.17 V above saturation, against 0.05 V with the wells tied to vss. Forward bias adds no loop gain: with the wells tied to vss the loop gain is 9% higher at ss_cold and 3% higher at ss_hot, and start-up 0.5 to 0.7 ns faster, as on the first drawn core.

The earlier comparison, on the 2.5 nH core with a fixed 2.4 mA tail, gave 0.23 and 0.13 V more tail, and the wells tied to vss left the tail cascode 6 mV into triode at ss_hot.

### Without forward bias, pair gates raised
The same target now also runs the design without forward bias as it would have to be built: wells tied to vss and the pair gates raised until the tail cascode keeps the forward-biased margin at ss_hot. `scripts/raised_gate_bias.tcl` writes a copy of the bias cell into `build/fbb/` with the gate tap moved, and the target simulates that copy. Single runs at ss_hot, code 15, maximum tune, wells tied, gave a cascode margin of 0.051 V with the gates at 0.687 vdd, 0.105 V at 0.72, 0.161 V at the vbg tap (0.759), 0.205 V at 0.79 and 0.218 V at 0.80, against 0.170 V forward-biased. About 0.765 vdd would match, but no tap can be drawn between about 0.729 and 0.789 vdd, because each 5.73 um resistor carries about 59 Ohm of head and the kit draws nothing shorter than 0.5 um, so the copy uses the vbg tap. `make fbb-compare` on revision bc78be3 (the 1.41 x 2 um lag and the 220 Ohm buffers, `JOBS=2`):

| Corner | Wells | t90 (ns) | Loop gain | Swing (mVpp) | Tail (V) | Cascode Vds - Vdsat (V) |
|---|---|---|---|---|---|---|
| ss_cold | forward-biased | 3.33 | 3.22 | 953 | 0.644 | 0.385 |
| ss_cold | tied to vss | 2.66 | 3.51 | 944 | 0.436 | 0.177 |
| ss_cold | tied to vss, gates at vbg | 2.81 | 3.51 | 948 | 0.535 | 0.276 |
| ss_hot | forward-biased | 3.86 | 2.58 | 936 | 0.564 | 0.170 |
| ss_hot | tied to vss | 3.40 | 2.65 | 924 | 0.457 | 0.051 |
| ss_hot | tied to vss, gates at vbg | 3.49 | 2.69 | 934 | 0.555 | 0.161 |

| ff_cold | Forward-biased, stress (V) | Tied to vss, gates at vbg, stress (V) |
|---|---|---|
| code 0, minimum tune | 1.456 (switching pair) | no figure, see below |
| code 0, maximum tune | 1.585 (varactor) | 1.613 (varactor) |
| code 15, minimum tune | 1.848 (switching pair) | 1.780 (switching pair) |
| code 15, maximum tune | 1.744 (varactor) | 1.755 (varactor) |

Raised gates cost no stress at ff_cold: the worst point reads 1.78 V against the design's 1.85 V, because a higher gate lowers the gate-drain peak. The earlier statement in this section, that the low gate bias which forward bias allows is what holds the ff_cold stress, is therefore not borne out. With the wells tied the frequency runs 0.4 to 0.9% higher at the slow corners and 1.0 to 1.4% higher at ff_cold, so the band would have to be centred again. In this design forward bias buys about 0.1 V of tail headroom at ss_hot, and a tap on the ladder buys nearly the same.

The target ends with an error, because the alternative at ff_cold, code 0, minimum tune has no figure: its `lo` window did not settle (envelope +4.81%), and the quadrature rang by 5 degrees from 16 to 28 ns. The bench ties each well to vss through 1 Ohm but leaves the 30 x 30 um well bypass MIM in the core, so each tail carries about 1.8 pF to vss. A copy of that run's deck with the two bypass MIMs deleted settled (envelope 0.08%, lag 89.95 degrees, stress 1.487 V). The design's own gates with the wells tied did not settle at that point either (envelope -1.88%). A tied design without the bypass MIM is not built as a target.

## Unsettled lo window at one crossing
At ff, 1.98 V, 105 C with res and cap high, code 15 and maximum tune, the `lo` window had not settled at 50 ns (envelope +1.37% against the 1% limit). The tank amplitude grows by about one e-fold in 3.5 ns there, and from the 10 mV kick it reached its final 0.336 V only after about 37 ns, so the last 20 cycles still held the end of the approach. The start-up itself is covered by the `startup` bench, so the `lo` kick was raised to about 100 mV (17 V through the same 5 fF kick capacitors, as the `reverse` bench forces with 20 V). The same point then read an envelope drift of -0.08%, and at tt, code 8, mid tune, a kick on tank Q of the other sign still gave a lag of 90.003 degrees. The next `make crossings` run (extracted core, every crossing, recorded in the crossings record) met every `lo` row, but its `body` run at the same crossing failed the same way (envelope +7.11% at 40 ns, where start-up takes 33 ns from 10 mV). The `body` kick was raised to about 100 mV as well, and a single `signoff sim sweeps/crossings.toml body --corner ff_hot_rchigh` run then read 1.41 uA of body current, the well 0.363 V above the tail, an envelope drift of -0.15% and a well drift of 0.12 mV.

## Stress at power-up
The stress rows start from a settled operating point, so power-up was never simulated. A scratch copy of `lo` with the supply, reference, code and tune sources ramped from 0 in 10 ns (ff_cold, code 15, maximum tune, revision cbcb377) read 2.90 V across a switching pair at 104 ns, with 45 mA of supply current, before it settled to normal operation with I leading Q. The reference charges vbn, the gates of both tail mirrors and both buffer tails, while vcasc, which is made from vbn, is still low, so the reference cascode xmrc cannot conduct yet and the tails carry several times their current for some tens of nanoseconds. No fix is built. The datasheet states the limit, and the case stands in the pending list.

## Code-step record too short at ff_cold
`codestep` ends its record 40 ns after the step from 15 to 0 and takes the final frequency from that record's last cycles. At ff_cold the frequency overshoots and is still about a tenth of a step away then, so `settle_ns_down` reads 15.9 ns. A scratch copy with a 260 ns record read 38.3 ns at ff_cold and 21.5 ns at ss_cold, against 24.5 ns in the sign-off run at ss_cold (revision cbcb377). The row `code_settling` is judged at ss_cold, and the band select waits 200 ns. The record is not lengthened yet.

## Unsettled lo window at ss_cold with res and cap low
`make crossings` on revision cbcb377 could not measure `lo` at ss_cold with res and cap low, code 0, minimum tune. The envelopes of tank I and tank Q still traded amplitude at the end of the 50 ns record, with a period near 7.5 ns, and tank Q drifted 1.05% across the last 20 cycles against the 1% limit. The cause of the light damping at this point is not found, and the case stands in the pending list.

## Time step
The transient benches step at 4 ps, 100 points a cycle, instead of 2 ps. At tt, code 8, mid tune, one extracted `lo` run then took 2.9 min instead of 5.7 min on one core. Gear integration lowers the frequency by an amount that grows with the square of the step: 2.4357 GHz at 2 ps, 2.4337 GHz at 4 ps and 2.4322 GHz at 5 ps, so the 4 ps runs read about 0.1% low. The phase error, swing, supply current and stress moved by less than 0.1%. Every frequency row has several times that margin, and the model is fitted to runs with the same step.

## Band-select bench run time
The first `bandsel` bench drew every divided edge of the model by summing 64 quarter periods, each with its own square root, exponential and hyperbolic tangent, and waited for each edge in a fork that was disabled when the edge came. Icarus took more than 25 min and had not finished, and Verilator ran 200 us of one model in 22 s, almost all of it in `disable fork`. The model now takes a run of quarters as one product once the bank is within exp(-40) of its final value, and under Verilator it spawns its edge timer without a join and lets a timer that a later plan has replaced stand down. The whole bench then took 3.0 min (`signoff sim signoff/insphase.toml bandsel`), 2.5 min of it in Icarus, and the model's own test still finds the divider-only edges within 1 fs of the full-rate ones in both simulators.

## Simulators that disagreed on one search
In the same run the two simulators chose different codes for one of 85 searches (ss_cold, 2.400 GHz, code 5 in Icarus and 6 in Verilator), and the bench counts a disagreement as a failure. Code 6 ran 0.8 count below the threshold, so its count read 7716 or 7717 depending on where the window fell in the `lo_div` cycle. That phase differed because the testbench enabled the models before reset, while the code was still unknown, which Icarus holds as unknown and Verilator as 0. The two models' edges were not compared before reset, so this cause is inferred from the fix. The testbench now enables the models after reset is released, and both simulators choose the same 85 codes.

## Band-select search that never ended
In DRAIN the search waited for the counter's running flag to fall, and that flag lives in the `lo_div` domain, so it froze high when `lo_div` stopped inside a window. A testbench that stopped `lo_div` 20 us into a search still read `busy` 2 ms later. An LO that never started ended with `done` and code 0, and targets outside the band ended at code 0 or 15, all without a flag. A watchdog now watches a heartbeat from the `lo_div` domain (bit 3 of an edge counter) and ends the search with `lo_dead` and code 8 after 32 quiet reference cycles. Code 0 gets a trial of its own, and `out_of_band` marks a target below or above the band.

The first watchdog watched only the windows and drains. With `lo_div` stopped in a window, the counter kept its running flag and count, and a later search whose LO came back a few cycles after its first window opened added the old count to the new one: the `bandsel` bench chose code 11 instead of flagging the LO at ff_hot and ff_cold (17 failures in each simulator, case `lo_back_in_window`). The `lo_div` domain is now held in reset whenever `busy` is low, and the settle waits are watched too, so no window opens on an LO that has been quiet for 32 cycles. The bench then passed its 85 searches and 55 case lines in both simulators (`tclsh benches/bandsel.tcl` on revision 51a3974).

## Stress in the start-up and after code steps
The stress rows took each group's peak over the settled 20-cycle window only, while a thin-oxide limit holds at every instant. `lo` now takes each group's peak from the end of the kick to the end of the record and prints the window's peak beside it as `stress_window_v`. `codestep` measures the same groups over its whole record after the kick, which spans the three code steps, for the row `code_step_stress` at ff_cold. Each deck prints the end of its kick into `kick.txt` from the parameter that places the kick, so the post script cannot start from another time. The kick itself is left out.

The stress expressions moved from `lo.sp` into `benches/stress.spice`, which both decks include inside `.control`, with the nets they read saved by `benches/stress_nets.spice`. Every figure of one `lo` point (ff_cold, code 0, minimum tune, extracted core) stayed the same to the six printed digits. The waveform changed in the last written digit at a few samples, by at most 10 nV, because the kick's corner times are now parameters, and a scratch copy of the new deck with those times written as numbers matched the old deck exactly. Behavioural sources computing the same groups inside the simulation were tried first. They moved the phase error and the envelope drift in the sixth digit and read up to 75 uV away from the same expressions evaluated after the run, so they were not kept.

| Run (ff_cold, extracted 2.5 nH core of revision 9b32782) | Peak after the kick | Group and time | Peak in the window |
|---|---|---|---|
| `lo`, code 0, minimum tune | 1.455 V | switching pair, 6.50 ns | 1.411 V, switching pair |
| `codestep`, mid tune | 1.743 V | bank switch of bit 0, 12.13 ns, at code 1 | |

In `lo` the peak comes from the start-up overshoot. The tank envelope peaks 6 to 7 ns into the run at 1.158 V, 4.4% above its 1.110 V in the window. In `codestep` the peak is the on bank switch of bit 0 at code 1 before the first step, which already sees 1.68 V at the operating point with its gate at vdd, and it stays at 1.742 V from 8 to 20 ns, so this peak is a settled level. After the step from 15 to 0 the switching pair reaches 1.463 V (112 ns) and the buffer pair 1.492 V (104.7 ns), against 1.37 V and 1.35 V at code 0 after the first step.

## Planted faults and make targets after the redesign
The planted bbgen fault was a well device ten fingers wide. With about 0.15 uA a well, ten times that is 1.5 uA in one well and 1.7 uA in all, under the 2 uA of `body_current`, so the fault is now the well device copied from the reference line (41 fingers of 1/2), which mirrors the whole 6.25 uA reference into the I well. A first form, a decimal slip to 42 um of a 0.42/8 device, put 2.8 uA into the I well. At code 15 that well was still rising by 3.3 mV across the 40 ns `body` record, so the bench gave no value and signoff counted the row as in error, not failed. The `body` bench now runs 60 ns, and the copied line reads 6.35 uA with the well settled within 1.2 mV (ff_hot, code 15, a patched copy of the project).

The half-width varactor still moves the model's varactor span, but the fine-tune overlap is now about three steps at its least, so halving it leaves about one step and `fine_overlap` passes. The fault is caught by `model_params_current`, because the fresh fit no longer agrees with the committed parameters.

`make fbb-compare`, `make crossings` and the other targets that depend on `make layout` empty `build/layout` before they draw the core again. One such target started beside a `signoff run` left that run without its layout, so run them one at a time. A refit by `make model-params` beside a sign-off run also failed `bandsel_bench` once, because Icarus compiled the old parameter files and Verilator, later, the new ones, and the two chose different codes.

`signoff sim` crosses every parameter that a row names and `--at` leaves open, so after `quad_sensitivity` named `tank_i_extra`, each single `lo` point of `make fbb-compare` ran twice and its table refused the second `post.log`. The single-point targets set `tank_i_extra=0`. The same table then refused the note that `lo_post` prints on stderr (the stress peak), which `post.log` holds too, so the figure readers skip lines that begin with a post script's own name.

## Budgets still open
The differential tank amplitude runs from 0.76 V (ff_hot, code 0, maximum tune) to 1.29 V (ff_cold, code 15, minimum tune) against the plan's 0.5 to 0.9 V, on the extracted core of revision ef0eeab. The stress stays at or under 1.85 V there, and the swing needs the amplitude at code 0. The plan's bbgen headroom (0.3 V) and output margin (0.1 V) now hold at every corner and point of that run (least 0.317 V and 0.254 V).

## Run times
With the extracted core, one `lo` run (50 ns, one ngspice thread) took about 5 min of wall time while 8 to 11 simulations shared the machine's 8 cores (the single-point runs of the start-up and band checks above), and about 8 min with 11 to 19 sharing them. The full sign-off run of the revision before the last (`signoff run signoff/insphase.toml`) had finished its 25 corner points and 13 of its 16 mismatch samples after 52 min with the crossings and forward-bias runs beside it, and was stopped there. The first circuit's figures were 47 to 50 s for a 60 ns schematic `lo` run and 8 min 54 s for the whole CI. A clean-clone run of `bash .ci/run` with an empty HOME passed its 197 measurement tests in about a minute and had not finished its sign-off after 50 min, with the 100 ns benches on the extracted core taking 10 to 12 min each, so CI now runs well over its 30 minute aim.

With the 4 ps step and the model, band-select and flow benches, a clean-clone run of `bash .ci/run` of revision 3fe6431 with an empty HOME passed in 73 min 15 s on the machine's 8 cores. The measurement tests took about a minute, the rows of `insphase` 2863 s (48 min) and its three planted faults 1296 s (22 min), of which the varactor fault reruns the `model` bench at every corner. `signoff/qvco_core.toml` took under 4 min. The clean-clone run of the next revision, 882042a, passed in 68 min 22 s with the same figures, the rows of `insphase` taking 2685 s and its faults 1183 s. CI still runs well over its 30 minute aim, and most of it is the 41 extracted `lo` runs and the `model` bench at five corners, twice.

One `pnoise` run at tt on revision bb74b63 (`signoff sim`, extracted core, one ngspice thread, nothing else running) took 2 min 59 s of wall time, against 3 min 0 s on revision 2224b7b before the biased tank and the noise shares were added, and 2 min 41 s at ss_hot. Nearly all of it is the 40 ns transient, which also carries the noise copy: in a scratch run of the same deck, ngspice spent about 162 s of its 168 s of analysis in it.

With the finger-merged core and KLU, a clean-clone run of `bash .ci/run` of revision 3c46cc2 with an empty HOME passed in 12 min 18 s (738 s) on the machine's 8 cores, with every row, corner, point, seed and fault of the revision before and one fault more. The test command printed the time of each stage:

| Stage | Time (s) |
|---|---|
| measurement tests (352) | 37 |
| `signoff run signoff/insphase.toml` | 656 |
| of which the rows (`spec`) | 411 |
| of which the four planted faults | 244 |
| `signoff/qvco_core.toml` (DRC, LVS, extraction, `lo` at three corners, LVS fault) | 40 |

One `lo` point (tt, code 8, mid tune, 50 ns) took 23 s of wall time in that run, with eight simulations sharing the cores, against 29 s with one thread beside the unmerged netlist's 50 s (section Finger-merged extraction). The `pnoise` run at tt took 91 s there. Each fault reruns the shortest bench that catches it: the wide bbgen finger two `body` points at ff_hot, each band-select fault the `bandsel` bench (about 3 min, both simulators), and the half-width varactor the `model` bench, whose `.ac` run and five 30 ns transients take 85 s a corner with one thread (`signoff sim signoff/insphase.toml model --corner tt`), so the five corners run side by side in under 2 min. Bandsel is now the longest single bench of the faults. A second clean-clone run, of revision 1cfbe57 after a clean-up of the measurement and testbench code, passed in 800 s with the same figures (tests 49 s, `insphase` 710 s of which rows 424 s and faults 285 s, `qvco_core` 37 s). On 2 cores the same work would take roughly four times as long, about 50 min, inside the 120 minute cut.

The clean-clone run of `bash .ci/run` on revision d9af02d (4 nH tank, code-following tail, wider pairs), with an empty HOME on the machine's 8 cores, passed in 870 s (14.5 min): measurement tests 63 s (418 passed), `signoff run signoff/insphase.toml` 762 s, of which the rows took 518 s and the four planted faults 243 s, and `signoff/qvco_core.toml` 40 s. Both configurations read SIGNOFF PASS. The run holds three more sign-off points than the last landing (`quad_sensitivity` at tt, `loop_gain` at ss_hot and `code_step_stress` at ff_cold), and the `body` bench now runs 60 ns, because at 40 ns the planted bbgen fault left its well still settling and the row could not read a value.

A second clean-clone run, of revision 7471cc7 (the start-up bench restores its reference from the netlist after the cores-off sweep, and every other change after d9af02d is in documents and comments), passed in 833 s with an empty HOME: measurement tests 72 s (418 passed), `insphase` 720 s, of which the rows took 468 s and the faults 250 s, and `qvco_core` 37 s. Every figure of its `values.csv` matched the run of d9af02d to the fifth significant digit.

The clean-clone run of `bash .ci/run` on revision 980d92c (76 Ohm buffers, and documents written from the sign-off run of cbcb377, whose circuit it shares), with an empty HOME on the machine's 8 cores, passed in 1162 s (19.4 min): measurement tests 69 s (435 passed), `insphase` 1045 s, of which the rows took 573 s and the four planted faults 471 s, and `qvco_core` 43 s. Both configurations read SIGNOFF PASS. Its `values.csv` matched the run of cbcb377 to the fifth significant digit, and the datasheet's table written from it is the same.
