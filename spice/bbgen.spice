* Body-bias generator

.subckt bbgen ibb well_i well_q vdd

* 25 uA into 41 unit fingers of 1/2. Each well gets a 0.42/8 device, which carries about
* 0.1 uA (0.13 uA at ss_cold, 0.105 uA at ff_hot) and puts the well near 0.61 V above the
* tail at ss_cold. At 0.6 uA a well it sat at 0.69 V, and the bias falls about 29 mV a decade.
xmpd ibb ibb vdd vdd sky130_fd_pr__pfet_01v8 w=41 l=2 nf=41
+ ad=5.95 as=6.24 pd=52.89 ps=55.48
xmpi well_i ibb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpq well_q ibb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bbgen
