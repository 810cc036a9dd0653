* Cross-coupled LC core with injection pair

.subckt lc_core p n injp injn tail well vg vss

* Switching pair, 66 um in 16 fingers of 4.13 um (4.125 um is off the 5 nm grid). Wide for
* its 0.9 mA a side at code 15, so its gm per ampere is high where the loop gain is least
* (ss_hot) and the tail current, which sets the amplitude and stress at ff_cold, can stay low.
xmsw1 p gp tail well sky130_fd_pr__nfet_01v8 w=66.08 l=0.15 nf=16
+ ad=9.5816 as=10.7793 pd=70.72 ps=79.56
xmsw2 n gn tail well sky130_fd_pr__nfet_01v8 w=66.08 l=0.15 nf=16
+ ad=9.5816 as=10.7793 pd=70.72 ps=79.56

* Injection pair, half the switching width. At a third, 0.1% of extra capacitance on one
* tank turned the quadrature by 0.86 degree; at two thirds the cores fell into an unlocked
* mode at code 0.
xminj1 p gip tail well sky130_fd_pr__nfet_01v8 w=33.04 l=0.15 nf=8
+ ad=4.7908 as=5.9885 pd=35.36 ps=44.2
xminj2 n gin tail well sky130_fd_pr__nfet_01v8 w=33.04 l=0.15 nf=8
+ ad=4.7908 as=5.9885 pd=35.36 ps=44.2

* Cross coupling, 16 x 16 um (about 520 fF), about four times the pair's gate capacitance
xcc1 gp n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcc2 gn p sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Switching gate bias, 20 kOhm keeps the tank loss negligible
xrb1 vg gp vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb2 vg gn vss sky130_fd_pr__res_high_po w=0.35 l=20

* Injection coupling and bias
xci1 xip injp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2 xin injn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xri1 vg xip vss sky130_fd_pr__res_high_po w=0.35 l=20
xri2 vg xin vss sky130_fd_pr__res_high_po w=0.35 l=20

* Injection lag, roughly 30 degrees at 2.45 GHz: about 0.58 kOhm against the gate and the
* resistor's own capacitance. The wide body keeps the lag's mismatch small, because the
* 1.41 x 2 um resistor it replaced carried about half the quadrature error's variance.
* A longer one (l=11.9) raised quad_sensitivity to 0.36 degree, and a lag near 10 degrees
* left the rotation undecided at code 0.
xrl1 xip gip vss sky130_fd_pr__res_high_po w=5.73 l=9
xrl2 xin gin vss sky130_fd_pr__res_high_po w=5.73 l=9

* Fixed tank capacitance, about 0.19 pF a side, that centres the band on the extracted core
* Two plates in opposite directions keep p and n alike.
xtrim1 p n sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xtrim2 n p sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7

* Replica n+/p-well junction: a gate-off nfet with source and gate on the tail, so the
* well sits one junction voltage above the tail at bbgen's fixed current. Only the source
* junction carries that current. Its n+ stays near 6 um2, because a replica widened to
* 100 um2 held the extracted well 0.2 V low at ss_cold. The drain (repd) is a floating n+
* island, because Magic extracts a device with source and drain on one net with as=0 ps=0
* on one side, and the kit's permod=1 cards make that a faulty junction.
* The kit's diode_pw2nd_05v5 gives currents quantised to 2^-16 A in ngspice, so it cannot serve.
xmrep repd tail tail well sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1
+ ad=5.8 as=5.8 pd=21.16 ps=21.16

* Row-end dummies, an outer (xdumo) and an inner (xdumi) finger at each end with gates on
* the tail. The end strip and the middle strip float for the same reason as repd.
xdumo1 endp tail midp well sky130_fd_pr__nfet_01v8 w=4.13 l=0.15 nf=1
+ ad=1.2803 as=0.68145 pd=8.88 ps=4.46
xdumo2 endn tail midn well sky130_fd_pr__nfet_01v8 w=4.13 l=0.15 nf=1
+ ad=1.2803 as=0.68145 pd=8.88 ps=4.46
xdumi1 midp tail tail well sky130_fd_pr__nfet_01v8 w=4.13 l=0.15 nf=1
+ ad=0.68145 as=0.68145 pd=4.46 ps=4.46
xdumi2 midn tail tail well sky130_fd_pr__nfet_01v8 w=4.13 l=0.15 nf=1
+ ad=0.68145 as=0.68145 pd=4.46 ps=4.46

* Well bypass to its own tail, large against the deep n-well's own capacitance, so the
* well follows the tail when the oscillation lifts it and the junction recovers little
xcw well tail sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lc_core
