* junrot loop: the whole modulator, one piece of a run
* junrot.loop runs this deck in a folder that holds the files it includes: circuit.sp (models and
* cells), piece.sp (the piece's times and the simulator settings) and state.ic (the node voltages
* that the piece before it ended with).

.include circuit.sp
.include piece.sp
.include state.ic
.include stimulus.sp

Xdut INP INN VREFP VREFN VCM VCMI IBIAS PH1 PH2 PH3 PH4 LATCH SCAN RSTN
+ T0 T1 T2 T3 T4 T5 T6 vdd 0 junrot

* the comparator outputs see the pins of the next stage
CT0 T0 0 5f
CT1 T1 0 5f
CT2 T2 0 5f
CT3 T3 0 5f
CT4 T4 0 5f
CT5 T5 0 5f
CT6 T6 0 5f

.control
* every node, for the state that the next piece starts from, and the DAC switches' channel currents
save all
+ @n.xdut.xint1.xdac0.xmpn.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac0.xmpp.nsg13_lv_pmos[ids]
+ @n.xdut.xint1.xdac0.xmnn.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac0.xmnp.nsg13_lv_pmos[ids]
+ @n.xdut.xint1.xdac1.xmpn.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac1.xmpp.nsg13_lv_pmos[ids]
+ @n.xdut.xint1.xdac1.xmnn.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac1.xmnp.nsg13_lv_pmos[ids]
+ @n.xdut.xint1.xdac2.xmpn.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac2.xmpp.nsg13_lv_pmos[ids]
+ @n.xdut.xint1.xdac2.xmnn.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac2.xmnp.nsg13_lv_pmos[ids]
+ @n.xdut.xint1.xdac3.xmpn.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac3.xmpp.nsg13_lv_pmos[ids]
+ @n.xdut.xint1.xdac3.xmnn.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac3.xmnp.nsg13_lv_pmos[ids]
+ @n.xdut.xint1.xdac4.xmpn.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac4.xmpp.nsg13_lv_pmos[ids]
+ @n.xdut.xint1.xdac4.xmnn.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac4.xmnp.nsg13_lv_pmos[ids]
+ @n.xdut.xint1.xdac5.xmpn.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac5.xmpp.nsg13_lv_pmos[ids]
+ @n.xdut.xint1.xdac5.xmnn.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac5.xmnp.nsg13_lv_pmos[ids]
+ @n.xdut.xint1.xdac6.xmpn.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac6.xmpp.nsg13_lv_pmos[ids]
+ @n.xdut.xint1.xdac6.xmnn.nsg13_lv_nmos[ids] @n.xdut.xint1.xdac6.xmnp.nsg13_lv_pmos[ids]
set xtrtol = $&xtrtol
tran 1n $&tlen 0 $&tmax
rusage all
wrdata codes.txt v(vdd) v(PH2) v(RSTN) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6)
wrdata states.txt v(vdd) v(PH1) v(PH2) v(RSTN) v(VCM) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
wrdata flash.txt v(vdd) v(LATCH) v(xdut.yp) v(xdut.yn) v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6)
wrdata supplies.txt v(vdd) i(Vdd) v(VREFP) i(Vrefp) v(VREFN) i(Vrefn) v(VCM) i(Vcm) v(VCMI) i(Vcmi) v(vddib) i(Vddib)
write state.raw
.endc
.end
