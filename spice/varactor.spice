* Fine-tune varactor

.subckt varactor p n vtune vsd vss
* Coupling caps
xcp p gp sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ about four times the peak gate capacitance, so most of the gate span reaches the tank
xcn n gn sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ same as xcp

* Gate bias from vtune
xrp gp vtune vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kOhm, Q above 50 at the low-capacitance end
xrn gn vtune vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as xrp

* Inversion-mode varactors
xvp vsd gp vsd vss sky130_fd_pr__nfet_01v8 w=74 l=0.5 nf=37 ad=11.02 as=11.02 pd=87.02 ps=87.02 $ about 2 LSB of effective span. The model leaves out channel resistance, so l stays at 0.5 to keep the real Q
xvn vsd gn vsd vss sky130_fd_pr__nfet_01v8 w=74 l=0.5 nf=37 ad=11.02 as=11.02 pd=87.02 ps=87.02 $ same as xvp
.ends varactor
