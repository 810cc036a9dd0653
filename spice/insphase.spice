* Insphase quadrature LO

* Emitter area of 10 um2, as five 2 um2 devices
.subckt npn_10um2 well tail sub
xq1 well well tail sub sky130_fd_pr__npn_05v5_W1p00L2p00
xq2 well well tail sub sky130_fd_pr__npn_05v5_W1p00L2p00
xq3 well well tail sub sky130_fd_pr__npn_05v5_W1p00L2p00
xq4 well well tail sub sky130_fd_pr__npn_05v5_W1p00L2p00
xq5 well well tail sub sky130_fd_pr__npn_05v5_W1p00L2p00
.ends npn_10um2

* Well parasitics, kept at this level so that they stay when the core is extracted.
* The n+ sources, p-well and deep n-well form an npn, diode-connected because the deep
* n-well is tied to the well. Its emitter is every n+ region on the tail in the well:
* the pairs' sources (19.1 um2) and the replica junction (5.8 um2), about 24 um2 in all.
.subckt well_parasitics well tail sub
xe1 well tail sub npn_10um2
xe2 well tail sub npn_10um2
xe3 well well tail sub sky130_fd_pr__npn_05v5_W1p00L2p00
xe4 well well tail sub sky130_fd_pr__npn_05v5_W1p00L2p00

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
xti tail_i vbn vcasc code0 code1 code2 code3 vss tail
xtq tail_q vbn vcasc code0 code1 code2 code3 vss tail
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
