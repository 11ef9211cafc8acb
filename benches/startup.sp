* junrot startup: supply ramp, RSTN released in the third clock, output common modes of both integrators
.param scan = 0

* the tolerances of the loop bench, which pass the phase edges more often than tighter ones
.options reltol=1e-3 vntol=1e-5 abstol=1e-11 rshunt=1e11

.param vdiff = 0
.param tclk = {scan > 0.5 ? 3.25521u : 52.0833u}
.param tramp = 2u
.param tstart = {tramp}
.param trelease = {tstart + 2.5 * tclk - tclk / 64}
.csparam tstop = {tstart + 24 * tclk}
* at most 100 ns a step at precision speed, where 1 us steps stopped more often
.csparam tmax = {min(tclk / 50, 100n)}

.include ../netlist/integrator1_core.sp
.include ../netlist/integrator1.sp
.include ../netlist/integrator2.sp
.include ../netlist/dwa.sp
.include ../netlist/junrot.sp
.model dwa_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/dwa.vvp"] delay=10n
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
save v(vdd) v(PH1) v(PH2) v(VCM) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
* ngspice drops trtol to 1 for the whole circuit once an XSPICE element is present, which
* doubles the time points. 4 runs through; 7 stopped with 'timestep too small' at a PH2 edge.
set xtrtol=4
tran 1n $&tstop 0 $&tmax
wrdata commonmode.txt v(vdd) v(PH1) v(PH2) v(VCM) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.end
