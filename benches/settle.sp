* junrot settling: integrator 1 loaded by integrator 2, the adder and the flash, full DAC steps in scan
* junrot.settle adds the header and the cells and runs this deck twice, with stretch 1 and 8; a run
* that stops with 'timestep too small' is run again with other maximum steps or trtol (see the
* loop deck for the cause).
.param scan = 1
.param vdiff = 0
.param stretch = 1
.param tfast = 3.25521u
.param tclk = {tfast * stretch}
.param tramp = 2u
.param resume = 0
.param tstart = {tramp}
.param trelease = {tstart + 2.5 * tclk - tclk / 64}
* maximum-step scale and trtol, which junrot.settle changes for a rerun
.param tstep = 1
.options trtol=4
.csparam tstop = {tstart + 10 * tclk}
.csparam tmax = {tclk / 50 * tstep}

.include ../netlist/integrator1_core.sp
.include ../netlist/integrator1.sp
.include ../netlist/integrator2.sp
.include stimulus.sp

Xclk PH1 PH1D PH2 PH2D PH3 PH4 LATCH RSTN SCAN P1 P1B P1D P1DB P2 P2B P2D P2DB P3 P3B P4 P4B
+ LAT RST RSTB SCANI SCANB vdd 0 clock_buffers
Xbias IBIAS SCANI SCANB VBP VBPC VBNC VBN vdd 0 bias
Xint1 INP INN VREFP VREFN VCM VCMI SEL SEL SEL SEL SEL SEL SEL V1P V1N VBP VBPC VBNC VBN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB vdd 0 integrator1
Xint2 V1P V1N VCM VCMI V2P V2N VBP VBPC VBNC VBN P1 P1B P2 P2B P3 P3B P4 P4B RST RSTB vdd 0
+ integrator2
Xadd INP INN V2P V2N YP YN VCM P1 P1B P2 P2B vdd 0 adder
Xlad VREFP VREFN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 P1 P1B vdd 0 ladder
Xcmp0 YP YN TAP0 TAP6 LAT T0 vdd 0 comparator
Xcmp1 YP YN TAP1 TAP5 LAT T1 vdd 0 comparator
Xcmp2 YP YN TAP2 TAP4 LAT T2 vdd 0 comparator
Xcmp3 YP YN TAP3 TAP3 LAT T3 vdd 0 comparator
Xcmp4 YP YN TAP4 TAP2 LAT T4 vdd 0 comparator
Xcmp5 YP YN TAP5 TAP1 LAT T5 vdd 0 comparator
Xcmp6 YP YN TAP6 TAP0 LAT T6 vdd 0 comparator

* all seven units flip together every clock, so V1 takes a full DAC step in each phase 1
Vsel seld 0 pulse(0 {vdd} {tstart + tclk / 2} {edge} {edge} {tclk - edge} {2 * tclk})
Rsel seld SEL 100

.control
save v(vdd) v(PH1) v(V1P) v(V1N)
tran 1n $&tstop 0 $&tmax
wrdata settle.txt v(vdd) v(PH1) v(V1P) v(V1N)
.endc
.end
