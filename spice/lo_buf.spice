* LO buffer

.subckt lo_buf inp inn outp outn vbn vbg vdd vss

* Input coupling
* 6 x 6 MIM (72 fF) against about 27 fF at the gate: about 0.73 of the tank
* swing reaches the gate, and the tank sees about 7 fF more than with the
* 24 um pair.
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Gate bias from vbg
* About 20 kOhm, far above the gate reactance, so it costs no swing and its
* damping seen from the tank is negligible. Settles in a few ns.
xrbp gp vbg vss sky130_fd_pr__res_high_po w=0.35 l=19
xrbn gn vbg vss sky130_fd_pr__res_high_po w=0.35 l=19

* Differential pair
* 36 um steers the 3.3 mA tail at the least tank swing and keeps the tail
* device about 0.18 V above saturation at ss_cold. The pair's threshold
* mismatch now sets most of the output offset (about 0.7 mV sigma at tt), and
* a wider pair buys little, because its gate capacitance takes swing from the
* gate at the same load on the tank.
xm1 outn gp tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06
xm2 outp gn tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06

* Loads
* 76 Ohm a side (67 to 89 over corners). The output phase moves by about
* omega R for each fF of load, so a low R keeps the I/Q phase apart from the
* routes to the mixers. 2 I R is about 500 mV.
* Six 5.73 x 6.77 bodies in parallel a side: the heads' mismatch falls with the
* total width and the bodies' with the area, which holds the load's share of
* the offset near 0.3 mV sigma.
xrlp1 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.77
xrlp2 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.77
xrlp3 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.77
xrlp4 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.77
xrlp5 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.77
xrlp6 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.77
xrln1 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.77
xrln2 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.77
xrln3 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.77
xrln4 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.77
xrln5 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.77
xrln6 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.77

* Tail source
* 120 fingers of the bias block's 4/0.5 reference finger (25 uA) for 3.0 mA
* nominal, about 3.3 mA at the tail's own drain voltage
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=120 ad=69.6 as=70.76 pd=514.8 ps=523.38

.ends lo_buf
