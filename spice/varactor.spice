* Fine-tune varactor

.subckt varactor p n vtune vsd vss
* Coupling caps
xcp p gp sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ about four times the peak gate capacitance, so most of the gate span reaches the tank
xcn n gn sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same as xcp

* Gate bias from vtune
xrp gp vtune vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kOhm, Q above 50 at the low-capacitance end
xrn gn vtune vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as xrp

* Inversion-mode varactors
xvp vsd gp vsd vss sky130_fd_pr__nfet_01v8 w=78 l=0.5 nf=39 ad=11.6 as=11.6 pd=91.6 ps=91.6 $ about 4 LSB of effective span, so code 8 at mid tune sits in the band with both ends' margins alike. The model leaves out channel resistance, so l stays at 0.5 to keep the real Q
xvn vsd gn vsd vss sky130_fd_pr__nfet_01v8 w=78 l=0.5 nf=39 ad=11.6 as=11.6 pd=91.6 ps=91.6 $ same as xvp
.ends varactor
