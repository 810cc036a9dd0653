# Crossings

The crossings are the corners that CI leaves out: ff at 1.62 V and 105 C, each of ss_cold, ss_hot, ff_hot and ff_cold with the other passive corner, and sf and fs at 1.8 V and 27 C. `make crossings` runs `lo`, `startup` and `body` there with the extracted core (`sweeps/crossings.toml`) and writes this page with `scripts/crossings_doc.tcl`.

This page was written by hand instead, because the last run was stopped before its `startup` and `body` runs had finished, to leave the machine to the clean-clone CI run, so signoff printed no summary for the script to read. The `lo` figures below are read from the `post.log` of each finished run of that `make crossings` (extracted core, the revision with 28 kOhm bank bias resistors). The `startup` and `body` figures come from an earlier `make crossings` run of the same configuration with the schematic core, before the pairs were widened and the replica was redrawn. Both runs are recorded as they came, failures too.

## lo, extracted core

| Corner | Code, tune | f (GHz) | Phase error (deg) | Swing (mVpp) | Stress (V) | Mirror margin (V) | Well above tail (V) | bbgen headroom (V) |
|---|---|---|---|---|---|---|---|---|
| ff_lowv_hot | 0, 0 | 2.984 | 0.004 | 776 | 1.41 | 0.026 | 0.349 | 0.563 |
| ff_lowv_hot | 15, 1 | 2.287 | 0.002 | 607 | 1.39 | 0.025 | 0.359 | 0.630 |
| ss_cold_rclow | 0, 0 | 2.978 | 0.007 | 804 | 1.41 | 0.021 | 0.675 | 0.202 |
| ss_cold_rclow | 15, 1 | 2.292 | 0.004 | 657 | 1.41 | 0.021 | 0.690 | 0.284 |
| ss_hot_rclow | 0, 0 | 2.976 | 0.005 | 780 | 1.49 | 0.024 | 0.334 | 0.628 |
| ss_hot_rclow | 15, 1 | 2.293 | 0.003 | 598 | 1.40 | 0.024 | 0.353 | 0.716 |
| ff_hot_rchigh | 0, 0 | 2.753 | 0.001 | 962 | 1.42 | 0.040 | 0.355 | 0.637 |
| ff_hot_rchigh | 15, 1 | failed | | | | | | |
| ff_cold_rchigh | 0, 0 | 2.758 | 0.001 | 960 | 1.36 | 0.035 | 0.691 | 0.197 |
| ff_cold_rchigh | 15, 1 | 2.036 | 0.001 | 861 | 1.72 | 0.035 | 0.699 | 0.270 |
| sf | 0, 0 | 2.879 | 0.002 | 850 | 1.38 | 0.029 | 0.531 | 0.366 |
| sf | 15, 1 | 2.158 | 0.003 | 723 | 1.56 | 0.029 | 0.542 | 0.454 |
| fs | 0, 0 | 2.854 | 0.005 | 901 | 1.47 | 0.034 | 0.528 | 0.439 |
| fs | 15, 1 | 2.158 | 0.003 | 734 | 1.56 | 0.034 | 0.544 | 0.527 |

The run at ff_hot_rchigh, code 15, maximum tune, failed: "lo_post: window not settled: envelope of ti drifts by +1.29%, limit 1%". The oscillation is still growing at 50 ns there, so that crossing stands in `signoff/pending`. Every other `lo` figure meets its row: code 15 at maximum tune is at most 2.293 GHz, code 0 at minimum tune at least 2.753 GHz, the swing at least 598 mVpp, the stress at most 1.72 V, and every mirror device at least 0.021 V above saturation. The bbgen headroom falls to 0.197 V at ff_cold_rchigh, below the 0.3 V budget, with the bbgen devices still saturated.

## startup and body, schematic core, earlier revision

| Corner | t90 (ns) | Body current (uA) | Well above tail (V) | bbgen headroom (V) |
|---|---|---|---|---|
| ff_lowv_hot | 8.4 | 1.36 | 0.343 | 0.595 |
| ss_cold_rclow | 5.0 | 1.26 | 0.677 | 0.222 |
| ss_hot_rclow | 6.8 | 1.28 | 0.335 | 0.684 |
| ff_hot_rchigh | 13.5 | 1.40 | 0.347 | 0.662 |
| ff_cold_rchigh | 6.7 | 1.39 | 0.687 | 0.159 |
| sf | 7.5 | 1.25 | 0.527 | 0.363 |
| fs | 7.1 | 1.42 | 0.528 | 0.468 |

`startup` ran at code 15 and maximum tune and `body` at code 15 and mid tune. Every figure meets its row (start-up at most 100 ns, body current at most 2 uA). The `lo` runs of that earlier run failed on a probe name that the schematic core does not have, so none is listed. `startup` and `body` have not been run at the crossings with the extracted core.
