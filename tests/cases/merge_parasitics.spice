* Parasitic capacitors and passive devices keep their values, only nets are renamed

X0 p a_120_n40# sky130_fd_pr__cap_mim_m3_1 l=5.45 w=5.45
X1 a_120_n40# x2/bias vss sky130_fd_pr__res_high_po_0p35 l=20.03
X2 p vg tail well sky130_fd_pr__nfet_01v8 ad=0.5 pd=1 as=0.5 ps=1 w=1 l=0.15
C0 a_120_n40# vss 0.00238f
C1 x2/bias p 0.10577p $ **FLOATING
C2 vg n 0
C3 tail well 77.4065f
