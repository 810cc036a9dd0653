* Body-bias generator

.subckt bbgen ibb well_i well_q vdd

* 25 uA into 62 unit fingers, one finger to each well for 0.4 uA
xmpd ibb ibb vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=2 nf=62
+ ad=8.99 as=9.28 pd=79.98 ps=82.56
xmpi well_i ibb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpq well_q ibb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bbgen
