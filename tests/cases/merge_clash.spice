* Two nets that one name would join

X0 p x1/g tail well sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=2 l=0.15
X1 n x1_g tail well sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=2 l=0.15
C0 vg vss 1f
