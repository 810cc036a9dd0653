# Design notes

Each entry is a failure met while the first transistor-level circuit was brought up, with its cause and fix. Figures name the run that gave them; all runs are `signoff sim signoff/insphase.toml BENCH --corner CORNER --samples 0` on the schematic unless stated.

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
In `pnoise`, a `noise` analysis that ran after `save` found no data, and the noise vectors live in the first of the two plots that `noise` makes. The deck now runs `noise` and `ac` before it restricts what is saved, and selects the spectral-density plot by name.

## Vector names that shadow nodes
In `body`, `let well_i = v(well_i)-v(tail_i)` made every later `v(well_i)` read the difference, so the headroom came out wrong. Differences now get their own names before the columns are written.

## Reverse-rotation bench forced at the wrong frequency
The first `reverse` bench forced Q to lead at a fixed 2.42 GHz. At ss_cold, where code 8 runs at 2.29 GHz, the forced tanks reached only 0.59 V differential peak against 0.91 V free-running, so the bench did not start from full amplitude. The forcing frequency now follows the corner (2.29, 2.41 and 2.55 GHz, picked by the supply), and the forced tanks reach 0.98 to 1.24 V. `lo_post.tcl` also measures the tank lag in the forced window (20 to 30 ns) as `forced_lag_deg`, and the row `reverse_forced` requires 265 to 275 degrees, so a bench that fails to reverse the rotation fails its row instead of passing `reverse_recovery` trivially. In every corner the Q-leading tanks fell to 0.4 to 0.5 V in the 8 ns after the release and turned to I leading 18 to 23 ns after it, so the planned lag was kept.

## Rotation with the kick on tank Q
`make rotation` ran code 8 at mid tune at tt with the kick on tank Q and of the opposite sign. It gave `lag_deg` = 89.998 and 2.4137 GHz, the same rotation and frequency as the kick on tank I (89.998 and 2.4137 GHz).

## Budgets still open
These miss a budget of the plan but no row. The differential tank amplitude runs from 0.65 V (ss_cold, code 15) to 1.40 V (ff_hot, code 0) against the planned 0.5 to 0.9 V, because 2.8 mA into about 600 Ohm of differential tank resistance gives more than the plan assumed. Start-up at ss_cold, code 15 and maximum tune takes 35.9 ns against the 30 ns budget (the row allows 100 ns). Both figures are from the full sign-off run.

## Run times
One `lo` run (60 ns, one ngspice thread) takes 47 to 50 s of wall time on this machine (`signoff sim signoff/insphase.toml lo --corner tt --samples 0 --at code=8 --at tune=0.5`). The whole `signoff run signoff/insphase.toml` took 9 min 58 s of wall time and 76 min of CPU time on 8 cores. The whole CI (`bash .ci/run` in a clean clone with an empty HOME, 117 passed and 0 failed) took 8 min 54 s of wall time and 68 min of CPU time on 8 cores.
