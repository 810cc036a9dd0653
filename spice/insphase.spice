* Insphase quadrature LO

* Well parasitics, kept at this level so that they stay when the core is extracted.
* The n+ sources, p-well and deep n-well form an npn, diode-connected because the deep
* n-well is tied to the well. One 1x1 um device per square micron of source area
* (2 x 4.64 + 2 x 2.32 = 13.9 um2 a core).
.subckt well_parasitics well tail sub
xnpn1 well well tail sub sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn2 well well tail sub sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn3 well well tail sub sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn4 well well tail sub sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn5 well well tail sub sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn6 well well tail sub sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn7 well well tail sub sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn8 well well tail sub sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn9 well well tail sub sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn10 well well tail sub sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn11 well well tail sub sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn12 well well tail sub sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn13 well well tail sub sky130_fd_pr__npn_05v5_W1p00L1p00
xnpn14 well well tail sub sky130_fd_pr__npn_05v5_W1p00L1p00

* Deep n-well to substrate, about 30 x 30 um
xdnw sub well sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=120
.ends well_parasitics

.subckt insphase vdd vss iref code0 code1 code2 code3 vtune loi_p loi_n loq_p loq_n

* Tanks, outside the drawn core
xli ti_p ti_n vdd tank_ind
xlq tq_p tq_n vdd tank_ind

xcore ti_p ti_n tq_p tq_n tail_i tail_q well_i well_q vg vmid vsd von vtune
+ code0 code1 code2 code3 vdd vss qvco_core

* Tails, bias and body bias
xti tail_i vbn vcasc vss tail
xtq tail_q vbn vcasc vss tail
xbias iref vbn vcasc vg vbg vmid vsd von ibb vdd vss bias
xbb ibb well_i well_q vdd bbgen

* Buffers
xbufi ti_p ti_n loi_p loi_n vbn vbg vdd vss lo_buf
xbufq tq_p tq_n loq_p loq_n vbn vbg vdd vss lo_buf

* Well parasitics
xwpi well_i tail_i vss well_parasitics
xwpq well_q tail_q vss well_parasitics

* Estimated wire loads between blocks
cwli_p loi_p vss 15f
cwli_n loi_n vss 15f
cwlq_p loq_p vss 15f
cwlq_n loq_n vss 15f
.ends insphase
