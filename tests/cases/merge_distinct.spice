* Fingers that share drain and source but must stay apart

X0 p g tail well sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=2 l=0.15
X1 tail h p well sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=2 l=0.15
X2 p g tail well sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=2 l=0.5
X3 p g tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=2 l=0.15
X4 p g tail well sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=2 ps=4 w=2 l=0.15
X5 n g tail well sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=2 l=0.15
X6 tail g p well sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=3 l=0.150
C0 vg vss 1f
