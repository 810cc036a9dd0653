* LO buffer

.subckt lo_buf inp inn outp outn vbn vbg vdd vss

* Input coupling
* 6 x 6 MIM (72 fF) against about 18 fF at the gate: about 0.8 of the tank
* swing reaches the gate.
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Gate bias from vbg
* About 20 kOhm, far above the gate reactance, so it costs no swing and its
* damping seen from the tank is negligible. Settles in a few ns.
xrbp gp vbg vss sky130_fd_pr__res_high_po w=0.35 l=19
xrbn gn vbg vss sky130_fd_pr__res_high_po w=0.35 l=19

* Differential pair
* 24 um switches fully at 0.3 V a side on the tank and leaves the tail about
* 0.26 V at ss_cold. Wider only adds input capacitance; doubling it left the
* mismatch quadrature error unchanged.
xm1 outn gp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xm2 outp gn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* Loads
* 220 Ohm (196 to 244 over corners) gives 2 I R of about 700 mVpp at 1.6 mA.
* The widest body keeps the head a small part of R and the current density low.
xrlp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xrln vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.6

* Tail source
* 64 fingers of the bias block's 4/0.5 reference finger (25 uA) for 1.6 mA
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14

.ends lo_buf
