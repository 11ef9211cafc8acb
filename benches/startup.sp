* junrot startup: supply ramp, RSTN released in the third clock, output common modes of both integrators
* junrot.startup runs this deck in pieces as junrot.loop runs the loop deck, with the same
* circuit.sp, piece.sp and state.ic.

.include circuit.sp
.include piece.sp
.include state.ic
.param vdiff = 0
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
* every node, for the state that the next piece starts from
save all
set xtrtol = $&xtrtol
tran 1n $&tlen 0 $&tmax
rusage all
wrdata codes.txt v(vdd) v(PH2) v(RSTN) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6)
wrdata commonmode.txt v(vdd) v(PH1) v(PH2) v(VCM) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
write state.raw
.endc
.end
