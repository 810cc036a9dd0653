* Cross-coupled LC core with injection pair

.subckt lc_core p n injp injn tail well vg vss

* Switching pair, 24 um in 4 um fingers: about 14 mS at 1 mA a side for gm Rp well above 2.5
xmsw1 p gp tail well sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32
xmsw2 n gn tail well sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32

* Injection pair, one third of the switching width
xminj1 p gip tail well sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xminj2 n gin tail well sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* Cross coupling, about ten times the gate capacitance
xcc1 gp n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc2 gn p sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Switching gate bias, 20 kOhm keeps the tank loss negligible
xrb1 vg gp vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb2 vg gn vss sky130_fd_pr__res_high_po w=0.35 l=20

* Injection coupling and bias
xci1 xip injp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xci2 xin injn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xri1 vg xip vss sky130_fd_pr__res_high_po w=0.35 l=20
xri2 vg xin vss sky130_fd_pr__res_high_po w=0.35 l=20

* Injection lag, about 30 degrees by hand: 3.7 kOhm against about 11 fF of gate
xrl1 xip gip vss sky130_fd_pr__res_high_po w=0.35 l=3
xrl2 xin gin vss sky130_fd_pr__res_high_po w=0.35 l=3

* Fixed tank capacitance, about 1.1 pF a side, that centres code 8 at mid tune.
* Two plates in opposite directions keep p and n alike.
xtrim1 p n sky130_fd_pr__cap_mim_m3_1 w=10.55 l=10.55
xtrim2 n p sky130_fd_pr__cap_mim_m3_1 w=10.55 l=10.55

* Replica n+/p-well junction: source and drain of a gate-off nfet, tied to the tail, with
* 50 um2 of n+ on each side against the pairs' 14 um2 of sources, so it carries most of the
* well current and the well sits one junction voltage above the tail.
* The kit's diode_pw2nd_05v5 gives currents quantised to 2^-16 A in ngspice, so it cannot serve.
xmrep tail tail tail well sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1
+ ad=50 as=50 pd=30 ps=30

* Well bypass to its own tail, large against the deep n-well's own capacitance, so the
* well follows the tail when the oscillation lifts it and the junction recovers little
xcw well tail sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lc_core
