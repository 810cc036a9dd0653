* Cascoded tail mirror

.subckt tail out vbn vcasc vss

* Bottom, 96 fingers of the 25 uA reference finger (4/0.5) for 2.4 mA
xmbot mid vbn vss vss sky130_fd_pr__nfet_01v8 w=384 l=0.5 nf=96
+ ad=55.68 as=56.84 pd=411.84 ps=420.42

* Cascode at half the current density, so its saturation voltage and the tail's
* lowest working voltage stay low at ss, 105 C, where the forward bias is weakest
xmcas out vcasc mid vss sky130_fd_pr__nfet_01v8 w=768 l=0.5 nf=192
+ ad=111.36 as=112.52 pd=823.68 ps=832.26
.ends tail
