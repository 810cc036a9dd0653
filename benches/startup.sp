* Insphase start-up bench
.include spice/qvco_core.spice
.include spice/insphase.spice
.include benches/mixer_load.spice
.include benches/setup.spice
.include benches/dut.spice

* Kick on tank I at 1 ns, about 10 mV differential at the tank for the start-up time
.param kick=1.7
vkip kip 0 pwl(0 0 1n 0 1.1n {kick})
vkin kin 0 pwl(0 0 1n 0 1.1n {-kick})
vkqp kqp 0 0
vkqn kqn 0 0

* Test current across tank I for the loaded-tank impedance, silent in the transient
iac xdut.ti_n xdut.ti_p dc 0 ac 1

* KLU gives the same figures faster; never in a deck that runs noise
.options reltol=1e-4 method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xdut.ti_p xdut.ti_n

* Measure the loaded tank I with both cores off
alter iref dc=0
ac lin 1301 1.4g 4.0g
let zmag = abs(v(xdut.ti_p)-v(xdut.ti_n))
wrdata tank.txt zmag

* Restore the reference from the netlist, which may move it with iref_ua
reset

tran 4p 100n 0 4p
let ti = v(xdut.ti_p)-v(xdut.ti_n)
wrdata wave.txt ti

* Rerun with a thousandth of the kick for the growth rate, so that a fast start still leaves
* several cycles of small-signal growth below a tenth of the final amplitude
alterparam kick=0.0017
reset
tran 4p 30n 0 4p
let ti = v(xdut.ti_p)-v(xdut.ti_n)
wrdata growth.txt ti
.endc
.end
