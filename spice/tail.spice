* Cascoded tail mirror

.subckt tail out vbn vcasc vss

* 112 fingers of the 25 uA unit (4/0.5) for 2.8 mA, wide for a low saturation voltage
xmcas out vcasc mid vss sky130_fd_pr__nfet_01v8 w=448 l=0.5 nf=112
+ ad=64.96 as=66.12 pd=480.5 ps=489.1
xmbot mid vbn vss vss sky130_fd_pr__nfet_01v8 w=448 l=0.5 nf=112
+ ad=64.96 as=66.12 pd=480.5 ps=489.1
.ends tail
