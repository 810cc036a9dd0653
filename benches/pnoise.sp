* Insphase phase-noise estimate
.include spice/qvco_core.spice
.include spice/insphase.spice
.include benches/mixer_load.spice
.include benches/setup.spice
.include benches/dut.spice

* The stretch row sets no point, so the estimate is made at code 8, mid tune
.param code=8 tune=0.5

* Kick on tank I for the amplitude run
vkip kip 0 pwl(0 0 1n 0 1.1n 1.7)
vkin kin 0 pwl(0 0 1n 0 1.1n -1.7)
vkqp kqp 0 0
vkqn kqn 0 0

* Test current across tank I for the loaded-tank impedance
iac xdut.ti_n xdut.ti_p dc 0 ac 1

* Noise copy: the core, tails and bias with every tank node held at vdd through a
* noiseless 1 Ohm sense resistor, so each volt of noise is an ampere into the tank
xncore sp sn sqp sqn ntail_i ntail_q nwell_i nwell_q nvg nvmid nvsd nvon vtune
+ code0 code1 code2 code3 vdd 0 qvco_core
xnti ntail_i nvbn nvcasc code0 code1 code2 code3 0 tail
xntq ntail_q nvbn nvcasc code0 code1 code2 code3 0 tail
xnbias nref nvbn nvcasc nvg nvbg nvmid nvsd nvon nibb vdd 0 bias
xnbb nibb nwell_i nwell_q vdd bbgen
xnwpi nwell_i ntail_i 0 well_parasitics
xnwpq nwell_q ntail_q 0 well_parasitics
inref 0 nref dc 50u ac 1
rnref nref 0 1meg
rsp sp vdd 1 noisy=0
rsn sn vdd 1 noisy=0
rsqp sqp vdd 1 noisy=0
rsqn sqn vdd 1 noisy=0

* Loads that complete tank I of the copy: inductor, buffer, wire and mixer load
* The switches stay open (1e12 Ohm) except in the biased-tank run, so the noise run
* sees tank I held by the sense resistors.
rnswp sp nlp 1e12 noisy=0
rnswn sn nln 1e12 noisy=0
xnli nlp nln vdd tank_ind
xnbuf nlp nln nloi_p nloi_n nvbn nvbg vdd 0 lo_buf
cnwl_p nloi_p 0 15f
cnwl_n nloi_n 0 15f
xnml nloi_p nloi_n mgb msrc mdrn 0 mixer_load

* Test currents across tank I of the copy and across its switching-pair gates
ibac sn sp dc 0 ac 0
igp 0 xncore.xci_gp dc 0 ac 0
ign xncore.xci_gn 0 dc 0 ac 0

* Simulation temperature, for the thermal noise of the tank
btemp tempnode 0 v=temper
rtemp tempnode 0 1meg

.options reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Tank amplitude and frequency, oscillating
save xdut.ti_p xdut.ti_n tempnode
tran 4p 40n 0 4p
let ti = v(xdut.ti_p)-v(xdut.ti_n)
meas tran timax max ti from=35n to=40n
meas tran timin min ti from=35n to=40n
meas tran tcross1 when ti=0 rise=60
meas tran tcross2 when ti=0 rise=80
let amp = (timax-timin)/2
let fosc = 20/(tcross2-tcross1)/1e9
echo "amp_v = $&amp" > amp.txt
let tempc = v(tempnode)[0]
echo "f_osc_ghz = $&fosc" >> amp.txt
echo "temp_c = $&tempc" >> amp.txt

* Find the device noise current into tank I at f_osc + 1 MHz, each source apart
* The save above would leave the noise plot empty, so it is deleted first.
let read_low = fosc*1e9+0.5e6
let read_high = fosc*1e9+1.5e6
delete all
noise v(sp,sn) inref lin 3 $&read_low $&read_high 1
setplot noise1
wrdata sources.txt all
let sdiff = onoise_spectrum^2/4
wrdata noise.txt sdiff

* Loaded tank with both cores off
alter inref dc=0
alter iref dc=0
ac lin 1401 1.8g 3.2g
let zmag = abs(v(xdut.ti_p)-v(xdut.ti_n))
wrdata tank.txt zmag
alter inref dc=50u
alter iref dc=50u
alter iac acmag=0

* Measure the biased tank I of the copy, with the switching-pair gates free
alter rsp r=1e12
alter rsn r=1e12
alter rnswp r=1e-3
alter rnswn r=1e-3
alter ibac acmag=1
ac lin 281 1.8g 3.2g
let tank = v(sp)-v(sn)
let gate = v(xncore.xci_gp)-v(xncore.xci_gn)
let tank_re = real(tank)
let tank_im = imag(tank)
let gate_re = real(gate)
let gate_im = imag(gate)
wrdata tank_on.txt tank_re tank_im gate_re gate_im
alter ibac acmag=0
alter rnswp r=1e12
alter rnswn r=1e12
alter rsp r=1
alter rsn r=1

* Drive the switching-pair gates apart, with tank I held by the sense resistors
alter igp acmag=1
alter ign acmag=1
ac lin 281 1.8g 3.2g
let hold = v(sp)-v(sn)
let gate = v(xncore.xci_gp)-v(xncore.xci_gn)
let hold_re = real(hold)
let hold_im = imag(hold)
let gate_re = real(gate)
let gate_im = imag(gate)
wrdata pair.txt hold_re hold_im gate_re gate_im

* Write the flattened netlist, which gives the nets of each noise source
* ngspice cuts the longest model cards and warns once for each; only element lines are read.
listing expand > netlist.txt
.endc
.end
