* Body-bias generator

.subckt bbgen ibb well_i well_q vdd

* 6.25 uA into 41 unit fingers of 1/2, one unit finger to each well for about 0.15 uA, which
* puts the well near 0.6 V above the tail at ss_cold. At 0.6 uA a well it sat at 0.69 V, and
* the bias falls about 29 mV a decade. A 0.42/8 output for the same current ran in moderate
* inversion and kept only 0.08 V above saturation at ss_cold, code 0.
xmpd ibb ibb vdd vdd sky130_fd_pr__pfet_01v8 w=41 l=2 nf=41
+ ad=5.95 as=6.24 pd=52.89 ps=55.48
xmpi well_i ibb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpq well_q ibb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bbgen
