* Insphase LO bench
.include spice/qvco_core.spice
.include spice/insphase.spice
.include benches/mixer_load.spice
.include benches/setup.spice
.include benches/dut.spice

* Kick: tank and sign, changed for the rotation check
.param kick_tank=0 kick_sign=1
.param kick_v=17

* Kick of about 100 mV differential: a 17 V step through 5 fF moves a side by about 50 mV
.param ki={(1-kick_tank)*kick_v}
.param kq={kick_tank*kick_v}
vkip kip 0 pwl(0 0 1n 0 1.1n {kick_sign*ki})
vkin kin 0 pwl(0 0 1n 0 1.1n {-kick_sign*ki})
vkqp kqp 0 pwl(0 0 1n 0 1.1n {kick_sign*kq})
vkqn kqn 0 pwl(0 0 1n 0 1.1n {-kick_sign*kq})

* Inner nets of the drawn core carry the names that Magic gives them when it flattens
* the layout (xci_gp for xci/gp), because the extracted core replaces the schematic.
* KLU gives the same figures faster; never in a deck that runs noise
.options reltol=1e-4 method=gear klu
.control
set num_threads=1
save vdd loi_p loi_n loq_p loq_n xdut.ti_p xdut.ti_n xdut.tq_p xdut.tq_n i(vdd) i(vref)
+ code0 xdut.vsd xdut.vcasc xdut.xti.mid xdut.xtq.mid
+ xdut.xcore.xci_gp xdut.xcore.xci_gn xdut.xcore.xci_gip xdut.xcore.xci_gin
+ xdut.xcore.xcq_gp xdut.xcore.xcq_gn xdut.xcore.xcq_gip xdut.xcore.xcq_gin
+ xdut.xbufi.gp xdut.xbufi.gn xdut.xbufi.tail xdut.xbufq.gp xdut.xbufq.gn xdut.xbufq.tail
+ xdut.xcore.xbi_xbit0_a xdut.xcore.xbi_xbit0_b
+ xdut.xcore.xvi_gp xdut.xcore.xvi_gn xdut.xcore.xvq_gp xdut.xcore.xvq_gn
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
tran 4p 50n 0 4p

* Differential outputs and tanks
let vi = v(loi_p)-v(loi_n)
let vq = v(loq_p)-v(loq_n)
let ti = v(xdut.ti_p)-v(xdut.ti_n)
let tq = v(xdut.tq_p)-v(xdut.tq_n)
let isup = -i(vdd)+i(vref)

* Peak voltage across each thin-oxide group, every terminal pair, both halves
* Switching pairs
let stress_sw = abs(v(xdut.xcore.xci_gp)-v(xdut.ti_p))
let stress_sw = (stress_sw+abs(v(xdut.ti_p)-v(xdut.tail_i))+abs(stress_sw-abs(v(xdut.ti_p)-v(xdut.tail_i))))/2
let stress_sw = (stress_sw+abs(v(xdut.xcore.xci_gp)-v(xdut.tail_i))+abs(stress_sw-abs(v(xdut.xcore.xci_gp)-v(xdut.tail_i))))/2
let stress_sw = (stress_sw+abs(v(xdut.xcore.xci_gn)-v(xdut.ti_n))+abs(stress_sw-abs(v(xdut.xcore.xci_gn)-v(xdut.ti_n))))/2
let stress_sw = (stress_sw+abs(v(xdut.ti_n)-v(xdut.tail_i))+abs(stress_sw-abs(v(xdut.ti_n)-v(xdut.tail_i))))/2
let stress_sw = (stress_sw+abs(v(xdut.xcore.xci_gn)-v(xdut.tail_i))+abs(stress_sw-abs(v(xdut.xcore.xci_gn)-v(xdut.tail_i))))/2
let stress_sw = (stress_sw+abs(v(xdut.xcore.xcq_gp)-v(xdut.tq_p))+abs(stress_sw-abs(v(xdut.xcore.xcq_gp)-v(xdut.tq_p))))/2
let stress_sw = (stress_sw+abs(v(xdut.tq_p)-v(xdut.tail_q))+abs(stress_sw-abs(v(xdut.tq_p)-v(xdut.tail_q))))/2
let stress_sw = (stress_sw+abs(v(xdut.xcore.xcq_gp)-v(xdut.tail_q))+abs(stress_sw-abs(v(xdut.xcore.xcq_gp)-v(xdut.tail_q))))/2
let stress_sw = (stress_sw+abs(v(xdut.xcore.xcq_gn)-v(xdut.tq_n))+abs(stress_sw-abs(v(xdut.xcore.xcq_gn)-v(xdut.tq_n))))/2
let stress_sw = (stress_sw+abs(v(xdut.tq_n)-v(xdut.tail_q))+abs(stress_sw-abs(v(xdut.tq_n)-v(xdut.tail_q))))/2
let stress_sw = (stress_sw+abs(v(xdut.xcore.xcq_gn)-v(xdut.tail_q))+abs(stress_sw-abs(v(xdut.xcore.xcq_gn)-v(xdut.tail_q))))/2

* Injection pairs
let stress_inj = abs(v(xdut.xcore.xci_gip)-v(xdut.ti_p))
let stress_inj = (stress_inj+abs(v(xdut.ti_p)-v(xdut.tail_i))+abs(stress_inj-abs(v(xdut.ti_p)-v(xdut.tail_i))))/2
let stress_inj = (stress_inj+abs(v(xdut.xcore.xci_gip)-v(xdut.tail_i))+abs(stress_inj-abs(v(xdut.xcore.xci_gip)-v(xdut.tail_i))))/2
let stress_inj = (stress_inj+abs(v(xdut.xcore.xci_gin)-v(xdut.ti_n))+abs(stress_inj-abs(v(xdut.xcore.xci_gin)-v(xdut.ti_n))))/2
let stress_inj = (stress_inj+abs(v(xdut.ti_n)-v(xdut.tail_i))+abs(stress_inj-abs(v(xdut.ti_n)-v(xdut.tail_i))))/2
let stress_inj = (stress_inj+abs(v(xdut.xcore.xci_gin)-v(xdut.tail_i))+abs(stress_inj-abs(v(xdut.xcore.xci_gin)-v(xdut.tail_i))))/2
let stress_inj = (stress_inj+abs(v(xdut.xcore.xcq_gip)-v(xdut.tq_p))+abs(stress_inj-abs(v(xdut.xcore.xcq_gip)-v(xdut.tq_p))))/2
let stress_inj = (stress_inj+abs(v(xdut.tq_p)-v(xdut.tail_q))+abs(stress_inj-abs(v(xdut.tq_p)-v(xdut.tail_q))))/2
let stress_inj = (stress_inj+abs(v(xdut.xcore.xcq_gip)-v(xdut.tail_q))+abs(stress_inj-abs(v(xdut.xcore.xcq_gip)-v(xdut.tail_q))))/2
let stress_inj = (stress_inj+abs(v(xdut.xcore.xcq_gin)-v(xdut.tq_n))+abs(stress_inj-abs(v(xdut.xcore.xcq_gin)-v(xdut.tq_n))))/2
let stress_inj = (stress_inj+abs(v(xdut.tq_n)-v(xdut.tail_q))+abs(stress_inj-abs(v(xdut.tq_n)-v(xdut.tail_q))))/2
let stress_inj = (stress_inj+abs(v(xdut.xcore.xcq_gin)-v(xdut.tail_q))+abs(stress_inj-abs(v(xdut.xcore.xcq_gin)-v(xdut.tail_q))))/2

* Tail cascodes
let stress_cas = abs(v(xdut.tail_i)-v(xdut.xti.mid))
let stress_cas = (stress_cas+abs(v(xdut.vcasc)-v(xdut.tail_i))+abs(stress_cas-abs(v(xdut.vcasc)-v(xdut.tail_i))))/2
let stress_cas = (stress_cas+abs(v(xdut.vcasc)-v(xdut.xti.mid))+abs(stress_cas-abs(v(xdut.vcasc)-v(xdut.xti.mid))))/2
let stress_cas = (stress_cas+abs(v(xdut.tail_q)-v(xdut.xtq.mid))+abs(stress_cas-abs(v(xdut.tail_q)-v(xdut.xtq.mid))))/2
let stress_cas = (stress_cas+abs(v(xdut.vcasc)-v(xdut.tail_q))+abs(stress_cas-abs(v(xdut.vcasc)-v(xdut.tail_q))))/2
let stress_cas = (stress_cas+abs(v(xdut.vcasc)-v(xdut.xtq.mid))+abs(stress_cas-abs(v(xdut.vcasc)-v(xdut.xtq.mid))))/2

* Buffer pairs
let stress_buf = abs(v(xdut.xbufi.gp)-v(loi_n))
let stress_buf = (stress_buf+abs(v(loi_n)-v(xdut.xbufi.tail))+abs(stress_buf-abs(v(loi_n)-v(xdut.xbufi.tail))))/2
let stress_buf = (stress_buf+abs(v(xdut.xbufi.gp)-v(xdut.xbufi.tail))+abs(stress_buf-abs(v(xdut.xbufi.gp)-v(xdut.xbufi.tail))))/2
let stress_buf = (stress_buf+abs(v(xdut.xbufi.gn)-v(loi_p))+abs(stress_buf-abs(v(xdut.xbufi.gn)-v(loi_p))))/2
let stress_buf = (stress_buf+abs(v(loi_p)-v(xdut.xbufi.tail))+abs(stress_buf-abs(v(loi_p)-v(xdut.xbufi.tail))))/2
let stress_buf = (stress_buf+abs(v(xdut.xbufi.gn)-v(xdut.xbufi.tail))+abs(stress_buf-abs(v(xdut.xbufi.gn)-v(xdut.xbufi.tail))))/2
let stress_buf = (stress_buf+abs(v(xdut.xbufq.gp)-v(loq_n))+abs(stress_buf-abs(v(xdut.xbufq.gp)-v(loq_n))))/2
let stress_buf = (stress_buf+abs(v(loq_n)-v(xdut.xbufq.tail))+abs(stress_buf-abs(v(loq_n)-v(xdut.xbufq.tail))))/2
let stress_buf = (stress_buf+abs(v(xdut.xbufq.gp)-v(xdut.xbufq.tail))+abs(stress_buf-abs(v(xdut.xbufq.gp)-v(xdut.xbufq.tail))))/2
let stress_buf = (stress_buf+abs(v(xdut.xbufq.gn)-v(loq_p))+abs(stress_buf-abs(v(xdut.xbufq.gn)-v(loq_p))))/2
let stress_buf = (stress_buf+abs(v(loq_p)-v(xdut.xbufq.tail))+abs(stress_buf-abs(v(loq_p)-v(xdut.xbufq.tail))))/2
let stress_buf = (stress_buf+abs(v(xdut.xbufq.gn)-v(xdut.xbufq.tail))+abs(stress_buf-abs(v(xdut.xbufq.gn)-v(xdut.xbufq.tail))))/2

* Bank switch of bit 0, alike in every unit, on at code 15 and off at code 0
let stress_bank = abs(v(xdut.xcore.xbi_xbit0_a)-v(xdut.xcore.xbi_xbit0_b))
let stress_bank = (stress_bank+abs(v(code0)-v(xdut.xcore.xbi_xbit0_a))+abs(stress_bank-abs(v(code0)-v(xdut.xcore.xbi_xbit0_a))))/2
let stress_bank = (stress_bank+abs(v(code0)-v(xdut.xcore.xbi_xbit0_b))+abs(stress_bank-abs(v(code0)-v(xdut.xcore.xbi_xbit0_b))))/2

* Varactor gates
let stress_var = abs(v(xdut.xcore.xvi_gp)-v(xdut.vsd))
let stress_var = (stress_var+abs(v(xdut.xcore.xvi_gn)-v(xdut.vsd))+abs(stress_var-abs(v(xdut.xcore.xvi_gn)-v(xdut.vsd))))/2
let stress_var = (stress_var+abs(v(xdut.xcore.xvq_gp)-v(xdut.vsd))+abs(stress_var-abs(v(xdut.xcore.xvq_gp)-v(xdut.vsd))))/2
let stress_var = (stress_var+abs(v(xdut.xcore.xvq_gn)-v(xdut.vsd))+abs(stress_var-abs(v(xdut.xcore.xvq_gn)-v(xdut.vsd))))/2
* Well bias, oscillating
let well_i = v(xdut.well_i)-v(xdut.tail_i)
let well_q = v(xdut.well_q)-v(xdut.tail_q)
let tail_i = v(xdut.tail_i)
let tail_q = v(xdut.tail_q)
let headroom_i = v(vdd)-v(xdut.well_i)
let headroom_q = v(vdd)-v(xdut.well_q)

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

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt vi vq ti tq isup stress_sw stress_inj stress_cas stress_buf stress_bank stress_var
+ well_i well_q tail_i tail_q headroom_i headroom_q
+ sat_tail_bot_i sat_tail_cas_i sat_tail_bot_q sat_tail_cas_q sat_ref sat_ref_cas sat_rail sat_bbgen_ref sat_buf_tail_i sat_buf_tail_q sat_casc_feed sat_bbgen_i sat_bbgen_q
.endc
.end
