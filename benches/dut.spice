* Insphase under test with its loads

xdut vdd 0 iref code0 code1 code2 code3 vtune loi_p loi_n loq_p loq_n insphase

* Mixer loads
xmli loi_p loi_n mgb msrc mdrn 0 mixer_load
xmlq loq_p loq_n mgb msrc mdrn 0 mixer_load

* Kick network: 5 fF on every tank node keeps the tanks matched, and each deck drives
* the sources kip, kin, kqp and kqn
rkip kip kip1 50
rkin kin kin1 50
rkqp kqp kqp1 50
rkqn kqn kqn1 50
ckip kip1 xdut.ti_p 5f
ckin kin1 xdut.ti_n 5f
ckqp kqp1 xdut.tq_p 5f
ckqn kqn1 xdut.tq_n 5f

* Wells tied to vss instead of forward-biased, for the comparison that make fbb-compare
* runs (wells_tied=1). Open by default.
.param wells_tied=0
rtie_i xdut.well_i 0 {wells_tied > 0 ? 1 : 1e15}
rtie_q xdut.well_q 0 {wells_tied > 0 ? 1 : 1e15}

* Extra capacitance on each node of tank I alone, for the quadrature sensitivity row
* (tank_i_extra=1.3f is 0.1% of the tank's 1.3 pF a side at code 15, mid tune). None by default.
.param tank_i_extra=0
cxi_p xdut.ti_p 0 {tank_i_extra}
cxi_n xdut.ti_n 0 {tank_i_extra}

* Extra capacitance on each Q buffer output alone, for the load imbalance row (10 fF is
* about an eighth of an output's load). None by default.
.param q_load_extra=0
cxq_p loq_p 0 {q_load_extra}
cxq_n loq_n 0 {q_load_extra}
