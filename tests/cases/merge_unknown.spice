* An element the merge does not know

X0 p vg tail well sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=2 l=0.15
R0 n vss 100
