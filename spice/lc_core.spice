* Cross-coupled LC core with injection pair

.subckt lc_core p n injp injn tail well vg vss

* Switching pair, 33 um in 5.5 um fingers at 1.2 mA a side. Widened from 24 um because the
* extracted tank starts slowly at ss_hot, code 15, where its parallel resistance is least.
xmsw1 p gp tail well sky130_fd_pr__nfet_01v8 w=33 l=0.15 nf=6
+ ad=4.785 as=6.38 pd=34.74 ps=46.32
xmsw2 n gn tail well sky130_fd_pr__nfet_01v8 w=33 l=0.15 nf=6
+ ad=4.785 as=6.38 pd=34.74 ps=46.32

* Injection pair, one third of the switching width
xminj1 p gip tail well sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=2
+ ad=1.595 as=3.19 pd=11.58 ps=23.16
xminj2 n gin tail well sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=2
+ ad=1.595 as=3.19 pd=11.58 ps=23.16

* Cross coupling, 12 x 12 um (about 290 fF), several times the pair's gate capacitance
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

* Injection lag, about 40 degrees by hand: 3.8 kOhm against about 15 fF of gate
xrl1 xip gip vss sky130_fd_pr__res_high_po w=0.35 l=3
xrl2 xin gin vss sky130_fd_pr__res_high_po w=0.35 l=3

* Fixed tank capacitance, about 0.65 pF a side, that centres code 8 at mid tune on the
* extracted core.
* Two plates in opposite directions keep p and n alike.
xtrim1 p n sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xtrim2 n p sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1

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
xdumo1 endp tail midp well sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1
+ ad=1.705 as=0.9075 pd=11.62 ps=5.83
xdumo2 endn tail midn well sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1
+ ad=1.705 as=0.9075 pd=11.62 ps=5.83
xdumi1 midp tail tail well sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1
+ ad=0.9075 as=0.9075 pd=5.83 ps=5.83
xdumi2 midn tail tail well sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1
+ ad=0.9075 as=0.9075 pd=5.83 ps=5.83

* Well bypass to its own tail, large against the deep n-well's own capacitance, so the
* well follows the tail when the oscillation lifts it and the junction recovers little
xcw well tail sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lc_core
