* Quadrature core: two LC cores, banks and varactors

.subckt qvco_core ti_p ti_n tq_p tq_n tail_i tail_q well_i well_q vg vmid vsd von vtune
+ code0 code1 code2 code3 vdd vss

* I core, injected from the Q tank
xci ti_p ti_n tq_p tq_n tail_i well_i vg vss lc_core
xbi ti_p ti_n code0 code1 code2 code3 vmid von vdd vss cap_bank
xvi ti_p ti_n vtune vsd vss varactor

* Q core, injected from the I tank crossed, so that I leads Q
xcq tq_p tq_n ti_n ti_p tail_q well_q vg vss lc_core
xbq tq_p tq_n code0 code1 code2 code3 vmid von vdd vss cap_bank
xvq tq_p tq_n vtune vsd vss varactor

.ends qvco_core
