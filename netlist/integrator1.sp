* Integrator 1: core with its top-plate, bottom-plate and reset switches, and the DAC units
.subckt integrator1 INP INN VREFP VREFN VCM VCMI SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 OUTP OUTN VBP VBPC VBNC VBN P1 P1B P2 P2B P1D P2D P2E RST RSTB VDD VSS

Xcore SUMP SUMN OUTP OUTN ITP ITN IBP IBN DTP DTN DBP0 DBP1 DBP2 DBP3 DBP4 DBP5 DBP6 DBN0 DBN1 DBN2 DBN3 DBN4 DBN5 DBN6 VCM VBP VBPC VBNC VBN P1 P1B P2 P2B VDD VSS integrator1_core

* input bottom plates: own input in phase 1, the other input in phase 2; P1D and P2D are
* complements apart from their non-overlap
Xbs1p INP IBP P1D P2D VDD VSS bootstrap_switch
Xbs2p INN IBP P2D P1D VDD VSS bootstrap_switch
Xbs1n INN IBN P1D P2D VDD VSS bootstrap_switch
Xbs2n INP IBN P2D P1D VDD VSS bootstrap_switch

* input top plates: VCMI in phase 1, summing node in phase 2
* 2u/0.13u gives about 1.5 kOhm at 0.9 V of gate drive, 1 ns with 7 Cu
XMitcp ITP P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u
XMitcn ITN P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u
XMitsp ITP P2 SUMP VSS sg13_lv_nmos w=2u l=0.13u
XMitsn ITN P2 SUMN VSS sg13_lv_nmos w=2u l=0.13u

* DAC top plates: VCMI in phase 2, summing node in phase 1
XMdtcp DTP P2 VCMI VSS sg13_lv_nmos w=2u l=0.13u
XMdtcn DTN P2 VCMI VSS sg13_lv_nmos w=2u l=0.13u
XMdtsp DTP P1 SUMP VSS sg13_lv_nmos w=2u l=0.13u
XMdtsn DTN P1 SUMN VSS sg13_lv_nmos w=2u l=0.13u

* DAC units
Xdac0 SEL0 P1D P2E VREFP VREFN DBP0 DBN0 VDD VSS dac_unit
Xdac1 SEL1 P1D P2E VREFP VREFN DBP1 DBN1 VDD VSS dac_unit
Xdac2 SEL2 P1D P2E VREFP VREFN DBP2 DBN2 VDD VSS dac_unit
Xdac3 SEL3 P1D P2E VREFP VREFN DBP3 DBN3 VDD VSS dac_unit
Xdac4 SEL4 P1D P2E VREFP VREFN DBP4 DBN4 VDD VSS dac_unit
Xdac5 SEL5 P1D P2E VREFP VREFN DBP5 DBN5 VDD VSS dac_unit
Xdac6 SEL6 P1D P2E VREFP VREFN DBP6 DBN6 VDD VSS dac_unit

* reset: summing nodes to VCMI, outputs to VCM, so Cf1 keeps its normal charge
XMrsp SUMP RST VCMI VSS sg13_lv_nmos w=0.5u l=0.13u
XMrsn SUMN RST VCMI VSS sg13_lv_nmos w=0.5u l=0.13u
XMropn OUTP RST VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMropp OUTP RSTB VCM VDD sg13_lv_pmos w=1u l=0.13u
XMronn OUTN RST VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMronp OUTN RSTB VCM VDD sg13_lv_pmos w=1u l=0.13u

* reference decoupling: the DAC and the top-plate switches draw their charge in a few ns, faster
* than the 100 Ohm of the reference sources allows; about 2 pF each
XCdrefp VREFP VSS cap_cmim w=36u l=36u
XCdrefn VREFN VSS cap_cmim w=36u l=36u
XCdcm VCM VSS cap_cmim w=36u l=36u
XCdcmi VCMI VSS cap_cmim w=36u l=36u
.ends integrator1
