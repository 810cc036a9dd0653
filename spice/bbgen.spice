* Body-bias generator

.subckt bbgen ibb well_i well_q vdd

* 25 uA into 41 unit fingers, one finger to each well for about 0.6 uA
* (0.63 uA at ss_cold, 0.70 uA at ff_hot)
xmpd ibb ibb vdd vdd sky130_fd_pr__pfet_01v8 w=41 l=2 nf=41
+ ad=5.95 as=6.24 pd=52.89 ps=55.48
xmpi well_i ibb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpq well_q ibb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bbgen
