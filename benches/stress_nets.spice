* Nets of the thin-oxide stress groups

* Inner nets of the drawn core carry the names that Magic gives them when it flattens
* the layout (xci_gp for xci/gp), because the extracted core replaces the schematic.
.save code0 loi_p loi_n loq_p loq_n xdut.ti_p xdut.ti_n xdut.tq_p xdut.tq_n xdut.tail_i xdut.tail_q
+ xdut.vsd xdut.vcasc xdut.xti.mid xdut.xtq.mid
+ xdut.xcore.xci_gp xdut.xcore.xci_gn xdut.xcore.xci_gip xdut.xcore.xci_gin
+ xdut.xcore.xcq_gp xdut.xcore.xcq_gn xdut.xcore.xcq_gip xdut.xcore.xcq_gin
+ xdut.xbufi.gp xdut.xbufi.gn xdut.xbufi.tail xdut.xbufq.gp xdut.xbufq.gn xdut.xbufq.tail
+ xdut.xcore.xbi_xbit0_a xdut.xcore.xbi_xbit0_b
+ xdut.xcore.xvi_gp xdut.xcore.xvi_gn xdut.xcore.xvq_gp xdut.xcore.xvq_gn
