* junrot settling: integrator 1 loaded by integrator 2 and the adder, full DAC steps in scan
* junrot.settle runs this deck as junrot.loop runs the loop deck, once with the phases of scan and
* once with phases eight times longer, from circuit.sp, piece.sp and state.ic in the run's folder.
* circuit.sp also sets the bias level (scan), since the block parameters of the model run it at
* both speeds.
.include circuit.sp
.include piece.sp
.include state.ic
.param vdiff = 0
* the tolerances of the other benches; trtol 4 instead of the default 7, since the slow run stopped
* at slow_cold with 'timestep too small' at 7
.options trtol=4

.include stimulus.sp

Xclk PH1 PH2 PH3 PH4 LATCH RSTN SCAN P1 P1B P2 P2B P1D P2D P2E P3 P3B P4 P4B LAT RST SCANB
+ vdd 0 clock_buffers
Xbias IBIAS SCAN SCANB VBP VBPC VBNC VBN vdd 0 bias
Xint1 INP INN VREFP VREFN VCM VCMI SEL SEL SEL SEL SEL SEL SEL V1P V1N VBP VBPC VBNC VBN
+ P1 P1B P2 P2B P1D P2D P2E RST RSTN vdd 0 integrator1
Xint2 V1P V1N VCM VCMI V2P V2N VBP VBPC VBNC VBN P1 P1B P2 P2B P3 P3B P4 P4B RST RSTN vdd 0
+ integrator2
Xadd INP INN V2P V2N YP YN VCM P1 P1B P2 P2B vdd 0 adder
* the seven comparators' input gates and neutralising capacitors, about 11.4 fF each, in place of
* the flash, which V1 does not see
XCyp YP 0 cparasitic c=80f
XCyn YN 0 cparasitic c=80f

* all seven units flip together every clock, so V1 takes a full DAC step in each phase 1; the
* selection turns 40 ns after PH2 rises, as the DWA's does
Vsel sel_s 0 pulse(0 {vdd} {tstart + tclk / 2 + 40n} {edge} {edge} {tclk - edge} {2 * tclk})
Rsel sel_s SEL 100

.control
* every node, for the state that a piece that goes on starts from
save all
tran 1n $&tlen 0 $&tmax
rusage all
wrdata settle.txt v(vdd) v(PH1) v(V1P) v(V1N)
write state.raw
.endc
.end
