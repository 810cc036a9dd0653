* Insphase body-current bench
.include spice/qvco_core.spice
.include spice/insphase.spice
.include benches/mixer_load.spice
.include benches/setup.spice

* Blocks of insphase, wired as there, with an ammeter between bbgen and each well
xli ti_p ti_n vdd tank_ind
xlq tq_p tq_n vdd tank_ind
xcore ti_p ti_n tq_p tq_n tail_i tail_q well_i well_q vg vmid vsd von vtune
+ code0 code1 code2 code3 vdd 0 qvco_core
xti tail_i vbn vcasc code0 code1 code2 code3 0 tail
xtq tail_q vbn vcasc code0 code1 code2 code3 0 tail
xbias iref vbn vcasc vg vbg vmid vsd von ibb vdd 0 bias
xbb ibb bb_i bb_q vdd bbgen
vwell_i bb_i well_i 0
vwell_q bb_q well_q 0
xbufi ti_p ti_n loi_p loi_n vbn vbg vdd 0 lo_buf
xbufq tq_p tq_n loq_p loq_n vbn vbg vdd 0 lo_buf

* Well parasitics as in insphase
xwpi well_i tail_i 0 well_parasitics
xwpq well_q tail_q 0 well_parasitics

* Wire loads as in insphase
cwli_p loi_p 0 15f
cwli_n loi_n 0 15f
cwlq_p loq_p 0 15f
cwlq_n loq_n 0 15f

* Mixer loads
xmli loi_p loi_n mgb msrc mdrn 0 mixer_load
xmlq loq_p loq_n mgb msrc mdrn 0 mixer_load

* Kick of about 100 mV differential on tank I, with 5 fF on every tank node
vkip kip 0 pwl(0 0 1n 0 1.1n 17)
vkin kin 0 pwl(0 0 1n 0 1.1n -17)
rkip kip kip1 50
rkin kin kin1 50
ckip kip1 ti_p 5f
ckin kin1 ti_n 5f
ckqp tq_p 0 5f
ckqn tq_n 0 5f

* KLU gives the same figures faster; never in a deck that runs noise
.options reltol=1e-4 method=gear klu
.control
set num_threads=1
save ti_p ti_n well_i well_q tail_i tail_q vdd i(vwell_i) i(vwell_q)
tran 4p 60n 0 4p
let ti = v(ti_p)-v(ti_n)
let iwell_i = i(vwell_i)
let iwell_q = i(vwell_q)
let headroom_i = v(vdd)-v(well_i)
let headroom_q = v(vdd)-v(well_q)
let above_i = v(well_i)-v(tail_i)
let above_q = v(well_q)-v(tail_q)
set wr_singlescale
set wr_vecnames
option numdgt=7
let well_i = above_i
let well_q = above_q
wrdata wave.txt ti iwell_i iwell_q well_i well_q headroom_i headroom_q
.endc
.end
