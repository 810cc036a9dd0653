* Varactor fingers with drain and source on one net, the area lumped on one finger

X0 vsd gp vsd vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=1.5 ps=12.5 w=2 l=0.5
X1 vsd gp vsd vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.5
X2 vsd gp vsd vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.5
X3 p gp sky130_fd_pr__cap_mim_m3_1 l=23 w=23
X4 gp vtune vss sky130_fd_pr__res_high_po_0p35 l=100
C0 gp vss 2.5f
