* Insphase code-step bench
.include spice/qvco_core.spice
.include spice/insphase.spice
.include benches/mixer_load.spice
.include benches/dut.spice
.include benches/stress_nets.spice

* Supply and reference, 50 uA with 1 MOhm in parallel
vdd vdd 0 {vdd}
iref 0 irefs 50u
rrefs irefs 0 1meg
vref irefs iref 0

* Fine tune through 10 kOhm
vtune vts 0 {0.2+tune*(vdd-0.4)}
rtune vts vtune 10k

* Mixer load bias, from its own sources, as in setup.spice
vmsrc msrc 0 0.4
vmdrn mdrn 0 {vdd-0.3}
imgb 0 mgb 400u
xmgb mgb mgb msrc 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
cmgb mgb 0 10p

* Code steps: bit 0 off (1 to 0), then 0 to 15, then 15 to 0
* The code is 1 at the operating point, so bit 0 has been on for a long time when it turns off.
* Bit 0 is watched because the extracted core names the nets of its first unit only.
.param t_bit=20n t_up=60n t_down=100n edge=100p
vc0 c0s 0 pwl(0 {vdd} {t_bit} {vdd} {t_bit+edge} 0 {t_up} 0 {t_up+edge} {vdd}
+ {t_down} {vdd} {t_down+edge} 0)
vc1 c1s 0 pwl(0 0 {t_up} 0 {t_up+edge} {vdd} {t_down} {vdd} {t_down+edge} 0)
vc2 c2s 0 pwl(0 0 {t_up} 0 {t_up+edge} {vdd} {t_down} {vdd} {t_down+edge} 0)
vc3 c3s 0 pwl(0 0 {t_up} 0 {t_up+edge} {vdd} {t_down} {vdd} {t_down+edge} 0)
rc0 c0s code0 1k
rc1 c1s code1 1k
rc2 c2s code2 1k
rc3 c3s code3 1k

* Kick of about 10 mV differential on tank I at 1 ns, its end handed to the post in kick.txt
.param kick_start=1n kick_end=1.1n
.csparam kick_end={kick_end}
vkip kip 0 pwl(0 0 {kick_start} 0 {kick_end} 1.7)
vkin kin 0 pwl(0 0 {kick_start} 0 {kick_end} -1.7)
vkqp kqp 0 0
vkqn kqn 0 0

* KLU gives the same figures faster; never in a deck that runs noise
.options reltol=1e-4 method=gear klu
.control
set num_threads=1
save vdd loi_p loi_n loq_p loq_n code0 code1 code2 code3 xdut.xcore.xbi_xbit0_a
tran 4p 140n 0 4p

let vi = v(loi_p)-v(loi_n)
let vq = v(loq_p)-v(loq_n)
let code = (v(code0)+2*v(code1)+4*v(code2)+8*v(code3))/v(vdd)
let bank_bit0 = v(xdut.xcore.xbi_xbit0_a)
let supply = v(vdd)

.include benches/stress.spice

print kick_end > kick.txt
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt vi vq code bank_bit0 supply
+ stress_sw stress_inj stress_cas stress_buf stress_bank stress_var
.endc
.end
