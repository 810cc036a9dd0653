* Insphase LO bench
.include spice/qvco_core.spice
.include spice/insphase.spice
.include benches/mixer_load.spice
.include benches/setup.spice
.include benches/dut.spice

* Kick: tank and sign, changed for the rotation check
.param kick_tank=0 kick_sign=1
.param kick_v=1.7

* Kick of about 10 mV differential: a 1.7 V step through 5 fF moves a side by about 5 mV
.param ki={(1-kick_tank)*kick_v}
.param kq={kick_tank*kick_v}
vkip kip 0 pwl(0 0 1n 0 1.1n {kick_sign*ki})
vkin kin 0 pwl(0 0 1n 0 1.1n {-kick_sign*ki})
vkqp kqp 0 pwl(0 0 1n 0 1.1n {kick_sign*kq})
vkqn kqn 0 pwl(0 0 1n 0 1.1n {-kick_sign*kq})

.options reltol=1e-4 method=gear
.control
set num_threads=1
save vdd loi_p loi_n loq_p loq_n xdut.ti_p xdut.ti_n xdut.tq_p xdut.tq_n i(vdd) i(vref)
+ code0 code3 xdut.vsd xdut.xcore.xbi.xbit0.a xdut.xcore.xbi.xbit0.b
+ xdut.xcore.xbi.xbit3a.a xdut.xcore.xbi.xbit3a.b xdut.xcore.xvi.gp xdut.xcore.xvi.gn
+ xdut.tail_i xdut.well_i xdut.tail_q xdut.well_q
tran 2p 60n 0 2p

* Differential outputs and tanks
let vi = v(loi_p)-v(loi_n)
let vq = v(loq_p)-v(loq_n)
let ti = v(xdut.ti_p)-v(xdut.ti_n)
let tq = v(xdut.tq_p)-v(xdut.tq_n)
let isup = -i(vdd)+i(vref)

* Device stress, bank switches of bits 0 and 3 and the varactor gates
let stress_sw0_ds = v(xdut.xcore.xbi.xbit0.a)-v(xdut.xcore.xbi.xbit0.b)
let stress_sw0_gd = v(code0)-v(xdut.xcore.xbi.xbit0.a)
let stress_sw0_gs = v(code0)-v(xdut.xcore.xbi.xbit0.b)
let stress_sw3_ds = v(xdut.xcore.xbi.xbit3a.a)-v(xdut.xcore.xbi.xbit3a.b)
let stress_sw3_gd = v(code3)-v(xdut.xcore.xbi.xbit3a.a)
let stress_sw3_gs = v(code3)-v(xdut.xcore.xbi.xbit3a.b)
let stress_var_p = v(xdut.xcore.xvi.gp)-v(xdut.vsd)
let stress_var_n = v(xdut.xcore.xvi.gn)-v(xdut.vsd)

* Well bias, oscillating
let well_i = v(xdut.well_i)-v(xdut.tail_i)
let well_q = v(xdut.well_q)-v(xdut.tail_q)
let tail_i = v(xdut.tail_i)
let tail_q = v(xdut.tail_q)
let headroom_i = v(vdd)-v(xdut.well_i)
let headroom_q = v(vdd)-v(xdut.well_q)

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt vi vq ti tq isup stress_sw0_ds stress_sw0_gd stress_sw0_gs stress_sw3_ds
+ stress_sw3_gd stress_sw3_gs stress_var_p stress_var_n
+ well_i well_q tail_i tail_q headroom_i headroom_q
.endc
.end
