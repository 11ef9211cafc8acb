* junrot loop: the whole modulator for 160 clocks after reset
* vdd, scan and vdiff come from the header; junrot.loop adds the cells and levels.
*
* junrot.loop runs this deck in pieces of a few clocks, each continuing from the state that the
* one before it saved (resume = 1, from tfrom to tto of the whole run, with the node voltages as
* .ic lines and the DWA state in its RTL), so that a piece that stops with 'timestep too small'
* can be run again with other steps, reltol, xtrtol or integration method. A piece starts T/128
* before a clock, when every phase is low.

* looser tolerances than the other benches, to keep a run of 160 clocks affordable and to pass
* the phase edges where tighter ones stopped with 'timestep too small'
.options reltol=1e-3 vntol=1e-5 abstol=1e-11 rshunt=1e11

.param tclk = {scan > 0.5 ? 3.25521u : 52.0833u}
.param tramp = 2u
.param resume = 0
.param tfrom = 0
.param tstart = {resume > 0.5 ? tclk / 128 : tramp}
.param trelease = {resume > 0.5 ? tclk : tstart + 2.5 * tclk - tclk / 64}
* end of the whole run: 160.5 clocks after the release
.param tend = {tramp + 163 * tclk}
.param tto = {tend}
.param tstep = 1
.csparam tclk = {tclk}
.csparam tlen = {tto - tfrom}
* at most 100 ns a step at precision speed, where 1 us steps stopped more often; tstep scales it
* down when a piece is run again
.csparam tmax = {min(tclk / 50, 100n) * tstep}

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
* every node, for the state that the next piece starts from
save all
* ngspice drops trtol to 1 for the whole circuit once an XSPICE element is present, which
* doubles the time points; 4 restores most of the default 7
set xtrtol=4
tran 1n $&tlen 0 $&tmax
wrdata codes.txt v(vdd) v(PH2) v(RSTN) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6)
wrdata states.txt v(vdd) v(PH1) v(PH2) v(RSTN) v(VCM) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
wrdata supplies.txt v(vdd) i(Vdd) v(VREFP) i(Vrefp) v(VREFN) i(Vrefn) v(VCM) i(Vcm) v(VCMI) i(Vcmi) v(vddib) i(Vddib)
write state.raw
.endc
.end
