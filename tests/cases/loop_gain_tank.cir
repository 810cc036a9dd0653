* RLC tank with a tanh negative conductance of twice its loss
.param rp=1k cp=1.5p lp=2.8364n gm={2/rp} vs=0.2

* Tank and negative conductance, switched on by v(gain)
rtank t 0 {rp}
ltank t 0 {lp}
ctank t 0 {cp}
vgain gain 0 dc 1
bneg t 0 i=-v(gain)*{gm*vs}*tanh(v(t)/{vs})

* Kick of about 0.7 mV through 5 fF at 1 ns, a thousandth of it for the growth record
.param kick=0.2
vkick kick 0 pwl(0 0 1n 0 1.1n {kick})
ckick kick t 5f

* Test current for the tank impedance, silent in the transient
iac 0 t dc 0 ac 1

.options reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Measure the tank alone
alter vgain dc=0
ac lin 1301 1.4g 4.0g
let zmag = abs(v(t))
wrdata tank.txt zmag
alter vgain dc=1

tran 4p 50n 0 4p
let ti = v(t)
wrdata wave.txt ti

alterparam kick=0.0002
reset
tran 4p 30n 0 4p
let ti = v(t)
wrdata growth.txt ti
.endc
.end
