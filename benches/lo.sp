* Insphase LO bench
.include spice/qvco_core.spice
.include spice/insphase.spice
.include benches/mixer_load.spice
.include benches/setup.spice
.include benches/dut.spice
.include benches/stress_nets.spice

* Kick: tank and sign, changed for the rotation check
.param kick_tank=0 kick_sign=1
.param kick_v=17

* Kick of about 100 mV differential: a 17 V step through 5 fF moves a side by about 50 mV
* Its end is handed to the post in kick.txt, where the stress peaks start.
.param ki={(1-kick_tank)*kick_v}
.param kq={kick_tank*kick_v}
.param kick_start=1n kick_end=1.1n
.csparam kick_end={kick_end}
vkip kip 0 pwl(0 0 {kick_start} 0 {kick_end} {kick_sign*ki})
vkin kin 0 pwl(0 0 {kick_start} 0 {kick_end} {-kick_sign*ki})
vkqp kqp 0 pwl(0 0 {kick_start} 0 {kick_end} {kick_sign*kq})
vkqn kqn 0 pwl(0 0 {kick_start} 0 {kick_end} {-kick_sign*kq})

* KLU gives the same figures faster; never in a deck that runs noise
.options reltol=1e-4 method=gear klu
.control
set num_threads=1
save vdd loi_p loi_n loq_p loq_n xdut.ti_p xdut.ti_n xdut.tq_p xdut.tq_n i(vdd) i(vref)
+ xdut.tail_i xdut.well_i xdut.tail_q xdut.well_q
+ @m.xdut.xti.xmbot.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xti.xmbot.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xti.xmcas.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xti.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtq.xmbot.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtq.xmbot.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtq.xmcas.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtq.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmrc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmrc.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmbb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmbb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbufi.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbufi.xmt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbufq.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbufq.xmt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xbb.xmpi.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbb.xmpi.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xbb.xmpq.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbb.xmpq.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xti.xmcas.msky130_fd_pr__nfet_01v8[id] @m.xdut.xtq.xmcas.msky130_fd_pr__nfet_01v8[id]
tran 4p 50n 0 4p

* Differential outputs and tanks
let vi = v(loi_p)-v(loi_n)
let vq = v(loq_p)-v(loq_n)
let ti = v(xdut.ti_p)-v(xdut.ti_n)
let tq = v(xdut.tq_p)-v(xdut.tq_n)
let isup = -i(vdd)+i(vref)

.include benches/stress.spice

* Well bias, oscillating
let well_i = v(xdut.well_i)-v(xdut.tail_i)
let well_q = v(xdut.well_q)-v(xdut.tail_q)
let tail_i = v(xdut.tail_i)
let tail_q = v(xdut.tail_q)
let headroom_i = v(vdd)-v(xdut.well_i)
let headroom_q = v(vdd)-v(xdut.well_q)

* Tail current of each core, through its cascode
let itail_i = @m.xdut.xti.xmcas.msky130_fd_pr__nfet_01v8[id]
let itail_q = @m.xdut.xtq.xmcas.msky130_fd_pr__nfet_01v8[id]

* Mirror and cascode devices, drain-source voltage above saturation
let sat_tail_bot_i = @m.xdut.xti.xmbot.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xti.xmbot.msky130_fd_pr__nfet_01v8[vdsat]
let sat_tail_cas_i = @m.xdut.xti.xmcas.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xti.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
let sat_tail_bot_q = @m.xdut.xtq.xmbot.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xtq.xmbot.msky130_fd_pr__nfet_01v8[vdsat]
let sat_tail_cas_q = @m.xdut.xtq.xmcas.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xtq.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
let sat_ref = @m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8[vdsat]
let sat_ref_cas = @m.xdut.xbias.xmrc.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xbias.xmrc.msky130_fd_pr__nfet_01v8[vdsat]
let sat_rail = @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let sat_bbgen_ref = @m.xdut.xbias.xmbb.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xbias.xmbb.msky130_fd_pr__nfet_01v8[vdsat]
let sat_buf_tail_i = @m.xdut.xbufi.xmt.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xbufi.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let sat_buf_tail_q = @m.xdut.xbufq.xmt.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xbufq.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let sat_casc_feed = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds]-@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let sat_bbgen_i = @m.xdut.xbb.xmpi.msky130_fd_pr__pfet_01v8[vds]-@m.xdut.xbb.xmpi.msky130_fd_pr__pfet_01v8[vdsat]
let sat_bbgen_q = @m.xdut.xbb.xmpq.msky130_fd_pr__pfet_01v8[vds]-@m.xdut.xbb.xmpq.msky130_fd_pr__pfet_01v8[vdsat]

print kick_end > kick.txt
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt vi vq ti tq isup stress_sw stress_inj stress_cas stress_buf stress_bank stress_var
+ well_i well_q tail_i tail_q headroom_i headroom_q itail_i itail_q
+ sat_tail_bot_i sat_tail_cas_i sat_tail_bot_q sat_tail_cas_q sat_ref sat_ref_cas sat_rail sat_bbgen_ref sat_buf_tail_i sat_buf_tail_q sat_casc_feed sat_bbgen_i sat_bbgen_q
.endc
.end
