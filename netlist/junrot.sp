* Junrot top cell: second-order modified feed-forward delta-sigma modulator with a DWA-rotated 7-unit DAC
.subckt junrot INP INN VREFP VREFN VCM VCMI IBIAS PH1 PH2 PH3 PH4 LATCH SCAN RSTN
+ T0 T1 T2 T3 T4 T5 T6 VDD VSS

Xclk PH1 PH2 PH3 PH4 LATCH RSTN SCAN P1 P1B P2 P2B P1D P2D P2E P3 P3B P4 P4B LAT RST SCANB
+ VDD VSS clock_buffers

Xbias IBIAS SCAN SCANB VBP VBPC VBNC VBN VDD VSS bias

Xint1 INP INN VREFP VREFN VCM VCMI SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 V1P V1N VBP VBPC VBNC VBN
+ P1 P1B P2 P2B P1D P2D P2E RST RSTN VDD VSS integrator1

Xint2 V1P V1N VCM VCMI V2P V2N VBP VBPC VBNC VBN P1 P1B P2 P2B P3 P3B P4 P4B RST RSTN VDD VSS
+ integrator2

Xadd INP INN V2P V2N YP YN VCM P1 P1B P2 P2B VDD VSS adder

Xlad VREFP VREFN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 P1 P1B VDD VSS ladder

* flash: comparator k trips at (k - 3) x 57.1 mV times the adder gain
Xcmp0 YP YN TAP0 TAP6 LAT T0 VDD VSS comparator
Xcmp1 YP YN TAP1 TAP5 LAT T1 VDD VSS comparator
Xcmp2 YP YN TAP2 TAP4 LAT T2 VDD VSS comparator
Xcmp3 YP YN TAP3 TAP3 LAT T3 VDD VSS comparator
Xcmp4 YP YN TAP4 TAP2 LAT T4 VDD VSS comparator
Xcmp5 YP YN TAP5 TAP1 LAT T5 VDD VSS comparator
Xcmp6 YP YN TAP6 TAP0 LAT T6 VDD VSS comparator

* DWA pointer, registered on the rising edge of phase 2
Xdwa P2 RSTN T0 T1 T2 T3 T4 T5 T6 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 VDD VSS dwa
.ends junrot
