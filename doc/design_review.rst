Design review
=============

The plan was reviewed before any design work, by hand calculation from the kit's model cards, and again later by reading. This table keeps each fault that was shown, its fix and the test or run of this project that covers it. Rows 1 to 7 and the rotation check come from the first review, rows 8 to 11 from the second, and rows 12 to 21 from the review of the first circuit, which ran the project's own benches one corner at a time on the schematic, rows 22 to 29 from the review of the drawn circuit, which ran them on the extracted core, rows 30 to 34 from the review of the landing that moved the quadrature figure to the fundamental, row 35 from the review of the loop-gain landing, and row 36 from a scratch power-up run. A row marked *pending* names a part that is not built yet and stands in ``signoff/pending``. A row marked *open* has a planned fix that later work will build.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With the pair gates at the tank's DC level (vdd), the tail sits near vdd minus Vgs, so the well would have to rise above vdd and bbgen would leave saturation.
     - high
     - The switching and injection gates are MIM-coupled and biased from ``bias`` (1.13 V at tt), so the tail sits at 0.38 to 0.55 V and the well at most vdd minus 0.3 V.
     - ``body`` prints the well voltage above the tail and the bbgen headroom. Rows ``well_bias_cold`` (0.5 to 0.7 V at ss_cold) and ``well_bias_hot`` (at most 0.5 V at ff_hot).
   * - 2
     - The tuning range had no corner margin and ignored the QVCO's offset above the tank resonance.
     - high
     - The oscillation frequency, not the resonance, is planned from 2.19 to 2.73 GHz at tt, with 2.5 nH a side.
     - Rows ``f_bottom`` and ``f_top`` at every corner. The crossings are not run yet.
   * - 3
     - A deep n-well tied to vdd makes the n+ sources, p-well and deep n-well a vertical npn that draws collector current from vdd.
     - high
     - Each deep n-well is tied to its own well node, so the npn is diode-connected. ``insphase`` models the npn_05v5 with the sources' emitter area and the deep n-well diode.
     - Row ``body_current`` at ff_hot, with the ammeter at each well node.
   * - 4
     - The planned mixer load could not switch with its gates at the buffer's output level.
     - medium-high
     - ``mixer_load`` couples each gate through MIM and biases it at 1.0 V from its own source, which is not counted in the supply current.
     - Rows ``swing`` and ``supply_current``.
   * - 5
     - The tank's parallel resistance was budgeted at mid-band, so start-up at ss_cold and code 15 was short of gm.
     - medium-high
     - 2.5 nH a side, 2.8 mA a core, forward body bias on the pairs.
     - Row ``startup`` at ss_cold, code 15, maximum tune. Rows ``swing`` at code 15.
   * - 6
     - The CI time counted only the ``lo`` runs.
     - medium-high
     - Five points a corner, eight mismatch samples a code, one-run rows for the faults.
     - The time of one ``lo`` run and of the whole CI run in the design notes and each closing note.
   * - 7
     - An off bank switch with its nodes at vdd, and a varactor with source and drain at 0 V, see more than 2.0 V at ff_hot.
     - medium
     - Off-state bank nodes at vdd/2, varactor source and drain at vdd/4. The on-state bank nodes sit at vdd/10 (see the design notes).
     - ``lo`` prints ``stress_peak_v``. Row ``device_stress`` at ff_hot, at most 2.0 V.
   * - R
     - A parallel QVCO can lock in either rotation.
     - high
     - The injection path carries a lag (res_high_po against the injection gate), which favours I leading Q.
     - ``lo`` kicks tank I only. ``make rotation`` kicks tank Q with the other sign, and must give the same rotation.
   * - 8
     - The reverse mode (Q leading) can be stable at the planned lag, and a bench that starts from rest never shows it.
     - high
     - A longer injection lag, if a corner holds the reverse mode. None did in simulation at tt, ss_cold or ff_hot, so the lag was kept.
     - ``reverse`` forces Q leading at full amplitude for 30 ns and releases it. Row ``reverse_forced`` requires the forced lag to read 265 to 275 degrees, and row ``reverse_recovery`` requires I leading at the end, at every corner.
   * - 9
     - A band-select search at mid tune that keeps the largest code at or above the target can leave the target out of reach of fine tune.
     - medium
     - ``rtl/bandsel.sv`` asks for minimum tune during the search and waits 10 us for it before the first window, waits 200 ns (8 reference cycles, against the 26.3 ns of the ``codestep`` run at ss_cold) after each code change, and keeps the largest code whose count clears the target by 5/1024 of it (11.6 MHz at 2.4 GHz, 0.18 of the largest step of any corner's fitted model).
     - The ``bandsel`` bench (row ``bandsel_bench``) runs 17 targets from 2.40 to 2.48 GHz on the model fitted at each of the five corners, in Icarus and Verilator, and fails a search whose code differs from the one the model calls for at minimum tune (beyond one count of resolution), whose target lies outside the chosen code's fine-tune range, or whose window opens before the waits above. The planted fault ``tests/faults/bandsel_no_margin.patch`` leaves out the margin and fails the row.
   * - 10
     - Rows that must hold on extracted transistors are judged on the schematic, so a drawn core with more capacitance than estimated can miss ``f_top`` while the row passes.
     - high
     - A configuration of kind analog for ``qvco_core``, whose extracted netlist the ``lo`` and ``model`` benches use inside ``insphase`` for ``f_bottom``, ``f_top`` and ``model_agreement``.
     - ``signoff/qvco_core.toml`` (kind analog) checks DRC in Magic and KLayout, LVS in netgen and row ``core_f_top`` on the extracted core. ``signoff/insphase.toml`` gives ``qvco_core`` its layout, so every row of the whole circuit runs on the extracted core.
   * - 11
     - Well parasitics placed inside ``qvco_core`` would vanish when its extracted netlist replaces the schematic.
     - medium
     - The npn_05v5 and the deep n-well diode sit in ``insphase`` (subcircuit ``well_parasitics``), on the well, tail and substrate nets of ``qvco_core``.
     - ``body`` and every ``lo`` run use them, with the extracted core in place of the schematic.
   * - 12
     - The switching pair's gate-drain voltage reached 2.22 V at ff_hot and 2.30 V at ff, 1.98 V, -40 C, and the stress row looked only at bank switches and varactors.
     - high
     - The pair gates take 0.78 vdd from the bias ladder, so they rise with the supply, and the tail carries 2.4 mA instead of 2.8 mA. The bank's on-state level rose from 0.1 to 0.15 vdd.
     - Row ``device_stress`` takes the peak over every terminal pair of the switching and injection pairs, tail cascodes, buffer pairs, bank switch and varactors, at all five corners. ``lo`` prints each group's peak (``stress_sw_v`` and so on).
   * - 13
     - Every bench stepped the code at t=0, so the bank's bias nodes were still settling when the kick came, and ``lo`` could measure an oscillation still growing.
     - high
     - Every bench but ``codestep`` takes the code as a DC value, so the operating point holds it.
     - ``codestep`` steps the code while the LO runs (1 to 0, 0 to 15, 15 to 0) through 1 kOhm with 100 ps edges. Row ``code_settling`` at ss_cold. ``lo_post`` and ``body_post`` fail on an unsettled window (row 19).
   * - 14
     - An off bank bit recovered to vdd/2 in about 100 us at ss_cold, because its pfet pull-up saw less than its threshold.
     - high
     - The pull-up is a low-threshold nfet driven from a code inverter in each unit. The bias resistors fell from 100 to 28 kOhm, and the bias ladder from 94 to 6.6 kOhm, because a full-scale step draws about 1.4 pC from vmid.
     - ``codestep`` at ss_cold prints the bank node's offset from vdd/2 at the end of each step and the settling time.
   * - 15
     - Forward body bias bought almost nothing at the first design point.
     - medium-high
     - The tail fell from 2.8 to 2.4 mA with the cascode biased for saturation, which needs the tail headroom that forward bias gives.
     - ``make fbb-compare`` (README and design notes).
   * - 16
     - The bias cascode left its bottom devices in triode, so every mirror ran about 30% over its ratio.
     - medium
     - ``xmcb`` is a 2.6/2 diode, which puts vcasc at 1.03 to 1.11 V. The tail cascode runs at half the bottom's current density.
     - ``lo`` prints ``mirror_margin_v`` (least Vds - Vdsat over every mirror and cascode device, from the simulator's own device values) and ``cascode_margin_v``. Row ``mirror_saturation`` at every corner.
   * - 17
     - The mixer load's gates sat below threshold, so the swing rows were judged into too small a load.
     - medium
     - A replica switch fed with 400 uA from the load's own source sets the gates 0.15 to 0.17 V above threshold at every corner.
     - Rows ``swing``, re-run at every corner.
   * - 18
     - Slow and hot at low supply, and fast and cold at high supply, were not corners.
     - medium
     - Both are corners of the lock.
     - Every row at five corners. ``make crossings`` runs the other crossings (``doc/crossings.md``).
   * - 19
     - The well bias recovers slowly after start-up, so figures read low in short runs.
     - low-medium
     - The well bypass grew to a 30 um MIM, so the well follows the tail, and bbgen gives 0.6 uA a well.
     - ``lo_post`` and ``body_post`` fail when the well moves more than 2 mV or the envelope more than 1% across the window, with tests.
   * - 20
     - Quadrature error over 48 seeds at tt, code 0, had an RMS of 0.86 degrees and a worst of 2.34 degrees.
     - low-medium
     - Five seeds with one device group made nominal at a time showed the core pairs and the buffers dominating (design notes). Doubling the buffer pair changed nothing and was undone.
     - Row ``quad_error_mismatch`` (8 seeds a code) on the extracted core, and ``make mismatch`` (48 seeds a code at tt, 16 at ss_hot), recorded in the design notes. The group study was made on the crossing figure, which row 22 replaced, so its ranking stands to be measured again on the fundamental.
   * - 21
     - The replica's n+ was left out of the npn's emitter, and size comments disagreed with the operating point.
     - low
     - ``well_parasitics`` carries the emitter area of the sources and the replica. Comments were checked against operating-point figures.
     - Reading the netlists.
   * - 22
     - The quadrature figure came from rising zero crossings of the DC-coupled buffer outputs, so a few mV of output offset read as phase error. On a mismatch draw other than the project's seeds (tt, code 15, mid tune, 16 samples) it read 3.40 degrees worst, over the limit, where the fundamental's phase gave 1.35 degrees. The mixer's gates are MIM-coupled and see the fundamental.
     - high
     - ``phase_error_deg`` and ``lag_deg`` are the phase of the fundamental of each differential output over the same whole settled cycles. ``lo`` prints the rising- and falling-crossing errors (``edge_rise_deg``, ``edge_fall_deg``) and each output's DC offset beside it, and the project row ``edge_error`` holds the worse crossing error to 3 degrees at the seeds and points of ``quad_error_mismatch``, so no gate is eased.
     - Tests in ``tests/test_measure.tcl``: a sine against a shifted sine, the same with an offset on either output (the fundamental stays, the crossings move by asin of offset over amplitude), a square wave with a 55% duty cycle, and windows that are not a whole number of cycles or too short, which fail. ``make mismatch`` on the new figure (design notes).
   * - 23
     - The tanks' own imbalance is amplified by a weak coupling: 2 fF more on tank I alone (about 0.1%, tt, code 15, mid tune) moved the quadrature error by 0.63 degrees. The injection pair is a third of the switching width and takes about a quarter of the tail current.
     - high
     - The injection pair is half the switching width (33 against 66 um), so 1.3 fF more on each node of tank I (0.1%) turns the fundamental by about 0.2 degree at tt, code 15, mid tune. Nulling each group's mismatch found the 1.41 um lag resistors' heads carrying about half the variance, so they are 5.73 x 9 um. The budget by group is in the design notes. Longer pair devices were not needed for the tt target and were not tried.
     - Row ``quad_sensitivity`` (at most 0.3 degree, a ``lo`` point with ``tank_i_extra``). ``make mismatch`` (48 seeds at tt, 16 at ss_hot) and the group-nulling runs in the design notes.
   * - 24
     - The tank is lossier than its comments say. At ss_hot, code 15, maximum tune the cores-off tank is 340 Ohm differential (the inductor alone 436 Ohm, the bank switches about 1.7 kOhm), the switching pair does not steer its whole current, and the tank reaches only 0.338 V. The bank spans more than the rows need at the costly end, while ``f_bottom`` keeps 2.8% and ``f_top`` 8.3% of margin.
     - medium-high
     - A 4 nH inductor at the same Q, the trim and bank units cut to keep the band, and a larger varactor share, so the cores-off tank at ss_hot, code 15, maximum tune is about 580 Ohm and reaches 0.98 V. The bank's off-state bias resistors rose to 34 kOhm. ``f_bottom`` keeps 3.8% and ``f_top`` 5.1%.
     - ``lo`` and ``pnoise`` at every corner, and the margins of ``f_bottom`` and ``f_top`` in the design notes.
   * - 25
     - The band-select search could hang: in DRAIN it waited for the counter's running flag, which froze high when ``lo_div`` stopped in a window. A dead LO ended with done and code 0, and a target outside the band with code 0 or 15, all without a flag.
     - medium-high
     - Every wait in ``rtl/bandsel.sv`` is bounded. A watchdog on a heartbeat from the ``lo_div`` domain ends a search with ``done``, ``lo_dead`` and code 8 after 32 quiet reference cycles in any settle wait, window or drain, or with the running flag still high 32 cycles into a drain. The ``lo_div`` domain is held in reset whenever no search runs, so a count left by a stopped window never carries over. Code 0 gets a trial of its own, and ``out_of_band`` is raised with code 15 when the target is below the band and with code 0 when it is above.
     - Eleven ``bandsel`` cases on the five corners' models in Icarus and Verilator: targets 5% below and above the band, ``start`` while busy, ``lo_div`` stopping 20 us and 130 us into a search and as a window closes, ``lo_div`` back only after the next search has started, a search once ``lo_div`` runs again, an LO that never starts, reset in the first window and a search after it. Planted faults ``bandsel_no_watchdog.patch`` and ``bandsel_no_margin.patch`` make ``bandsel_bench`` fail. ``make flow`` reran clean.
   * - 26
     - The phase-noise estimate had unknown error in both directions: ``.noise`` runs at the balanced operating point, where the tail's noise cancels, and the tank Q was taken with both cores and the bias block off.
     - medium
     - ``l_1mhz_dbc`` stays the Leeson estimate it was, labelled so. Beside it the ``pnoise`` bench prints the loaded Q and resistance of tank I with the cores biased (``q_loaded_on``), the biased tank's resonance and the oscillation's offset from it (``f_offset_mhz``, ``tank_phase_deg``), and each noise source's share of the noise current into tank I (switching pair, injection pair, tail, bias, tank, other), sorted by the nets of each source. The datasheet lists what the estimate leaves out, the tail's up-conversion and cyclostationary noise first. Noise averaged over the cycle from operating points along the waveform is not built.
     - ``tests/test_post.tcl`` on known shares (20/12/5/3/52/8), the phase sign with the oscillation below and above resonance, and 13 failing inputs (shares that do not add up, a source missing from the netlist, garbled files). ``signoff sim signoff/insphase.toml pnoise --corner tt`` printed Q 6.28 with the cores off and 5.11 biased, +30.2 MHz from resonance, and shares of 45.9% switching, 39.9% injection and 14.2% tank (datasheet, section Phase-noise estimate).
   * - 27
     - CI took 68 to 73 minutes on 8 cores, against a 120-minute cut for a landing on a machine that may have 2 cores. Magic extracts each finger of the core as its own device, and the varactor fault reruns the ``model`` bench at every corner.
     - high
     - ``make layout`` extracts the core from its ``.mag`` views and ``scripts/merge_fingers.tcl`` joins parallel fingers into one device with summed width, areas, perimeters and ``nf`` (never ``m``), 428 MOSFETs becoming 172. signoff simulates that netlist through the core's ``extracted`` key, and the mismatch and crossing sweeps use it too. The transient decks solve with KLU, the ``pnoise`` deck does not. The faults already rerun the shortest bench that catches them (two ``body`` points, the ``bandsel`` bench, the ``model`` bench at 85 s a corner, and LVS).
     - ``tests/test_merge.tcl`` on netlists with known answers (fingers in both orders, shared diffusion, devices that must stay apart, ``m`` refused, garbled input failing). One ``lo`` point merged and unmerged in the design notes. The test command prints the time of each stage, and the clean-clone CI time is in the design notes.
   * - 28
     - The core row (A B A Ip In B A B) is mirror-symmetric but not common-centroid: the two switching devices' centroids are about 1.6 um apart, so a gradient across the row becomes a pair offset.
     - low
     - The pairs are 16 and 8 fingers of 4.13 um, so each device has an even number of two-finger groups, and the row is A B B A A B B A Ip In In Ip In Ip Ip In B A A B B A A B between dummies, the right half the left turned about the centre with the devices of each pair exchanged. All four centroids sit at the row's centre. The gate tracks stop at their last fingers, because full-length tracks took ``quad_sensitivity`` to 0.398 degree.
     - The layout script computes the centroids and stops if one is off the centre. DRC, LVS and ``core_f_top`` in ``signoff/qvco_core.toml``; ``doc/layout.png`` labels the row; ``make mismatch``.
   * - 29
     - The weakest point has almost no loop gain: at ss_hot, code 15, maximum tune the envelope grows with a time constant of about 6.7 ns, a small-signal loop gain near 1.1 against a budget of 2.5, and the crossing ff, 1.98 V, 105 C with res and cap high starts slower still (33.3 ns). A fixed tail current cannot fix it alone, because the tank resistance rises about fourfold from ss_hot, code 15 to ff_cold, code 0, where the stress is already 1.72 V.
     - high
     - More tank resistance (row 24), wider pairs for more transconductance per ampere, and a tail that the code pins switch, 1.4 mA at code 0, 2.4 mA at code 8 and 2.75 mA at code 15. The loop gain reads 2.58 at ss_hot and 3.22 at ss_cold.
     - Row ``loop_gain`` (at least 2 at ss_hot and ss_cold, code 15, maximum tune) from the early growth after a small kick and the cores-off tank, with known-answer tests; the same figure at the crossings in ``make crossings``; ``device_stress`` at ff_cold.
   * - 30
     - The planned fixes for the weak corner could not reach a loop gain of 2: the 340 Ohm tank was 78% inductor, wider bank switches gave about 1.22, a stronger coupling on the same tail about 1.0, and the whole current budget in the tails about 1.45.
     - high
     - The inductor is 4 nH a side at the specification's Q, with the trim and bank units cut to keep the band, and the tail follows the code. Current alone reached a loop gain of 2.1 at ss_hot but took the pair to 2.03 V at ff_cold, code 15, so the pairs were widened (66 and 33 um) and the current set to 2.75 mA at code 15.
     - Row ``loop_gain``; ``device_stress`` and ``code_step_stress`` at ff_cold (1.85 V and 1.80 V); the steps and their figures in the design notes. With the reference current 20% low at ss_hot (``iref_ua=40``, single runs of ``startup`` and ``lo`` with the earlier 220 Ohm buffers) the loop gain reads 2.17, start-up 4.8 ns, the tank 0.77 V and the swing 745 mVpp.
   * - 31
     - The body-bias generator was nearly out of headroom at ff_cold, code 0: 0.187 V under vdd, and its output pfets 0.022 V above saturation.
     - medium-high
     - The pair gates sit at 0.69 vdd, the well bias is lower (below), and bbgen gives each well one unit finger fed from a quarter of the reference finger, so its outputs run in the same regime as its reference. A 0.42/8 output for the same current kept only 0.08 V above saturation at ss_cold, code 0.
     - ``bbgen_headroom_v`` and ``bbgen_margin_v`` printed by ``lo`` at every point: least 0.317 V and 0.254 V, 0.342 V and 0.272 V at ff_cold, code 0.
   * - 32
     - Stress was judged only in the settled window, never through start-up or a code step.
     - medium
     - Each stress group's peak is taken from the end of the kick to the end of the record, and ``codestep`` writes the same groups through its three steps.
     - ``device_stress`` over the whole record; row ``code_step_stress`` at ff_cold; tests with spikes before and after the kick's end.
   * - 33
     - The fundamental's lag accepted a Q that slips: a share of 0.5 passed about 0.44 cycle of slip across the window.
     - low-medium
     - Q must keep at least 0.9 of its AC power at I's carrier and its harmonics up to the seventh. A quarter-cycle slip keeps 0.81, while a square wave keeps 0.95 or more, so a distorted but locked output still passes.
     - Known-answer tests: a quarter-cycle slip fails, a clipped sine and a square wave with a duty-cycle error pass with their known shares.
   * - 34
     - The cold well bias sat on its row's bound (0.695 V at ss_cold, 0.699 V at the crossing ff_cold with res and cap high), above the specification's 0.6 V.
     - medium
     - The well current fell from 0.6 to about 0.15 uA; the well's voltage falls about 29 mV a decade of current.
     - ``well_bias_cold`` at ss_cold (0.604 to 0.609 V); ``make crossings`` at ff_cold with res and cap high (0.622 V).
   * - 35
     - The quadrature error followed any imbalance between the loads on the I and Q outputs: 10 fF more on each Q output turned it by 1.56 degrees at tt, code 8, mid tune, and 30 fF by 4.62 degrees, because each buffer's 220 Ohm load against about 80 fF turned the LO by about 15 degrees. The benches load I and Q alike, so no row saw it, while a receiver's routes to its two mixers never match.
     - high
     - Each buffer drives its output from 76 Ohm at 3.3 mA (six wide resistors in parallel a side), so 10 fF on each Q output turns the quadrature by 0.53 degree at tt and 0.61 degree at ss_hot. The datasheet states the load difference that keeps the error within 1 degree at ss_hot.
     - Row ``quad_load_imbalance`` (at most 0.8 degree, a ``lo`` point with ``q_load_extra`` = 10 fF at tt and ss_hot, code 8, mid tune); single runs with 20 fF for the datasheet's figure.
   * - 36
     - At power-up vbn overshoots before vcasc rises, and the switching pairs exceed 2.0 V for tens of nanoseconds.
     - medium
     - *pending*. No fix yet.
     - No bench runs power-up. The datasheet states it, and ``signoff/pending`` lists it.
