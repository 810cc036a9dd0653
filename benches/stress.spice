* Thin-oxide stress groups

* Include this inside .control after the transient, and benches/stress_nets.spice with the
* netlist, which saves the nets read here. Each group is the largest voltage across any
* terminal pair of its devices, both halves, at every time point.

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
