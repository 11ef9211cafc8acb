* junrot loop: the whole modulator for 160 clocks after reset
* vdd, scan and vdiff come from the header; junrot.loop adds the cells and levels

* looser tolerances than the other benches, to keep a run of 160 clocks affordable and to pass
* the phase edges where tighter ones stopped with 'timestep too small'
.options reltol=1e-3 vntol=1e-5 abstol=1e-11 rshunt=1e11

.param tclk = {scan > 0.5 ? 3.25521u : 52.0833u}
.param tramp = 2u
.param tstart = {tramp}
.param trelease = {tstart + 2.5 * tclk - tclk / 64}
.param tstop = {trelease + tclk / 64 + 160.5 * tclk}
.csparam tclk = {tclk}
.csparam trelease = {trelease}
.csparam tstop = {tstop}
* at most 100 ns a step at precision speed, where 1 us steps stopped more often
.csparam tmax = {min(tclk / 50, 100n)}

.include stimulus.sp

Xdut INP INN VREFP VREFN VCM VCMI IBIAS PH1 PH1D PH2 PH2D PH3 PH4 LATCH SCAN RSTN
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
save v(vdd) v(PH1) v(PH2) v(RSTN) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6)
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
save i(Vdd) v(VREFP) i(Vrefp) v(VREFN) i(Vrefn) v(VCM) i(Vcm) v(VCMI) i(Vcmi) v(vddib) i(Vddib)
* ngspice drops trtol to 1 for the whole circuit once an XSPICE element is present, which
* doubles the time points. 4 runs through; 7 stopped with 'timestep too small' at a PH2 edge.
set xtrtol=4
tran 1n $&tstop 0 $&tmax
wrdata codes.txt v(vdd) v(PH2) v(RSTN) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6)
wrdata states.txt v(vdd) v(PH1) v(RSTN) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
wrdata supplies.txt v(vdd) i(Vdd) v(VREFP) i(Vrefp) v(VREFN) i(Vrefn) v(VCM) i(Vcm) v(VCMI) i(Vcmi) v(vddib) i(Vddib)
.endc
.end
