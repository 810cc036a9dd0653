* Insphase reverse-rotation recovery bench
.include spice/qvco_core.spice
.include spice/insphase.spice
.include benches/mixer_load.spice
.include benches/setup.spice
.include benches/dut.spice

* Force Q leading I at full amplitude through the kick network for 30 ns, then release
* over 2 ns. 40 V through 5 fF injects about 3 mA, more than the cores' own injection pairs.
* The forcing runs near each corner's own code-8 frequency, picked by the supply, so
* that the reverse state reaches full amplitude.
.param force_v=40
.param force_f={vdd < 1.7 ? 2.34g : (vdd > 1.9 ? 2.52g : 2.43g)}
venv env 0 pwl(0 0 1n 1 30n 1 32n 0)
bkip kip 0 v={force_v*v(env)*sin(2*pi*force_f*time)}
bkin kin 0 v={-force_v*v(env)*sin(2*pi*force_f*time)}
bkqp kqp 0 v={force_v*v(env)*sin(2*pi*force_f*time+pi/2)}
bkqn kqn 0 v={-force_v*v(env)*sin(2*pi*force_f*time+pi/2)}

* KLU gives the same figures faster; never in a deck that runs noise
.options reltol=1e-4 method=gear klu
.control
set num_threads=1
save vdd loi_p loi_n loq_p loq_n xdut.ti_p xdut.ti_n xdut.tq_p xdut.tq_n i(vdd) i(vref) env
tran 4p 100n 0 4p

* Figures from the last cycles only, long after the release
let vi = v(loi_p)-v(loi_n)
let vq = v(loq_p)-v(loq_n)
let ti = v(xdut.ti_p)-v(xdut.ti_n)
let tq = v(xdut.tq_p)-v(xdut.tq_n)
let isup = -i(vdd)+i(vref)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt vi vq ti tq isup
.endc
.end
