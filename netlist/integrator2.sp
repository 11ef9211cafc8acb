* Integrator 2: V2 += 2 (2 V1[n] - V1[n-1]) on OTA2, with Cf2 = Cu, a non-delayed 4 Cu and two alternating 2 Cu
.subckt integrator2 V1P V1N VCM VCMI OUTP OUTN VBP VBPC VBNC VBN P1 P1B P2 P2B P3 P3B P4 P4B RST RSTB VDD VSS

* SUMP is OTA2's inverting input for OUTP
Xota SUMN SUMP OUTP OUTN CMC VBP VBPC VBNC VBN VDD VSS ota2
Xcmfb OUTP OUTN CMC VCM VBN P1 P1B P2 P2B VDD VSS sc_cmfb

* The V1 and VCM sides of the sampling capacitors switch through transmission gates of a 0.5u
* NMOS and a 1u PMOS. At 0.6 V they are 11 kOhm at tt and 76 kOhm at slow_cold, where the NMOS
* hardly conducts (delay_switches); a 4 Cu plate then settles in 23 ns.

* side P samples V1N, which sets the sign of V2
XCfP SUMP OUTP cap_cmim w=7u l=7u
XCndP0 BNDP ANDP cap_cmim w=7u l=7u
XCndP1 BNDP ANDP cap_cmim w=7u l=7u
XCndP2 BNDP ANDP cap_cmim w=7u l=7u
XCndP3 BNDP ANDP cap_cmim w=7u l=7u
XCa3P0 BA3P AA3P cap_cmim w=7u l=7u
XCa3P1 BA3P AA3P cap_cmim w=7u l=7u
XCa4P0 BA4P AA4P cap_cmim w=7u l=7u
XCa4P1 BA4P AA4P cap_cmim w=7u l=7u

* non-delayed 4 Cu, into the summing node in phase 1 and reset in phase 2
XMndaPn ANDP P1 V1N VSS sg13_lv_nmos w=0.5u l=0.13u
XMndaPp ANDP P1B V1N VDD sg13_lv_pmos w=1u l=0.13u
XMndrPn ANDP P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMndrPp ANDP P2B VCM VDD sg13_lv_pmos w=1u l=0.13u
XMndbP BNDP P1 SUMP VSS sg13_lv_nmos w=1u l=0.13u
XMndcP BNDP P2 VCMI VSS sg13_lv_nmos w=1u l=0.13u

* alternating 2 Cu: samples V1 on P3, gives it back with the opposite sign on P4
XMa3sPn AA3P P3 V1N VSS sg13_lv_nmos w=0.5u l=0.13u
XMa3sPp AA3P P3B V1N VDD sg13_lv_pmos w=1u l=0.13u
XMa3rPn AA3P P4 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMa3rPp AA3P P4B VCM VDD sg13_lv_pmos w=1u l=0.13u
XMa3cP BA3P P3 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMa3bP BA3P P4 SUMP VSS sg13_lv_nmos w=1u l=0.13u

* alternating 2 Cu: samples V1 on P4, gives it back with the opposite sign on P3
XMa4sPn AA4P P4 V1N VSS sg13_lv_nmos w=0.5u l=0.13u
XMa4sPp AA4P P4B V1N VDD sg13_lv_pmos w=1u l=0.13u
XMa4rPn AA4P P3 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMa4rPp AA4P P3B VCM VDD sg13_lv_pmos w=1u l=0.13u
XMa4cP BA4P P4 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMa4bP BA4P P3 SUMP VSS sg13_lv_nmos w=1u l=0.13u

* side N samples V1P, which sets the sign of V2
XCfN SUMN OUTN cap_cmim w=7u l=7u
XCndN0 BNDN ANDN cap_cmim w=7u l=7u
XCndN1 BNDN ANDN cap_cmim w=7u l=7u
XCndN2 BNDN ANDN cap_cmim w=7u l=7u
XCndN3 BNDN ANDN cap_cmim w=7u l=7u
XCa3N0 BA3N AA3N cap_cmim w=7u l=7u
XCa3N1 BA3N AA3N cap_cmim w=7u l=7u
XCa4N0 BA4N AA4N cap_cmim w=7u l=7u
XCa4N1 BA4N AA4N cap_cmim w=7u l=7u

* non-delayed 4 Cu, into the summing node in phase 1 and reset in phase 2
XMndaNn ANDN P1 V1P VSS sg13_lv_nmos w=0.5u l=0.13u
XMndaNp ANDN P1B V1P VDD sg13_lv_pmos w=1u l=0.13u
XMndrNn ANDN P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMndrNp ANDN P2B VCM VDD sg13_lv_pmos w=1u l=0.13u
XMndbN BNDN P1 SUMN VSS sg13_lv_nmos w=1u l=0.13u
XMndcN BNDN P2 VCMI VSS sg13_lv_nmos w=1u l=0.13u

* alternating 2 Cu: samples V1 on P3, gives it back with the opposite sign on P4
XMa3sNn AA3N P3 V1P VSS sg13_lv_nmos w=0.5u l=0.13u
XMa3sNp AA3N P3B V1P VDD sg13_lv_pmos w=1u l=0.13u
XMa3rNn AA3N P4 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMa3rNp AA3N P4B VCM VDD sg13_lv_pmos w=1u l=0.13u
XMa3cN BA3N P3 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMa3bN BA3N P4 SUMN VSS sg13_lv_nmos w=1u l=0.13u

* alternating 2 Cu: samples V1 on P4, gives it back with the opposite sign on P3
XMa4sNn AA4N P4 V1P VSS sg13_lv_nmos w=0.5u l=0.13u
XMa4sNp AA4N P4B V1P VDD sg13_lv_pmos w=1u l=0.13u
XMa4rNn AA4N P3 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMa4rNp AA4N P3B VCM VDD sg13_lv_pmos w=1u l=0.13u
XMa4cN BA4N P4 VCMI VSS sg13_lv_nmos w=1u l=0.13u
XMa4bN BA4N P3 SUMN VSS sg13_lv_nmos w=1u l=0.13u

* reset: summing nodes to VCMI, outputs to VCM
XMrsp SUMP RST VCMI VSS sg13_lv_nmos w=0.5u l=0.13u
XMrsn SUMN RST VCMI VSS sg13_lv_nmos w=0.5u l=0.13u
XMropn OUTP RST VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMropp OUTP RSTB VCM VDD sg13_lv_pmos w=1u l=0.13u
XMronn OUTN RST VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMronp OUTN RSTB VCM VDD sg13_lv_pmos w=1u l=0.13u

* wire loads
XWcmc CMC VSS cparasitic c=10f
XWsump SUMP VSS cparasitic c=20f
XWsumn SUMN VSS cparasitic c=20f
XWoutp OUTP VSS cparasitic c=30f
XWoutn OUTN VSS cparasitic c=30f

* plate parasitics of the sampling capacitors, which float while they hold
XWandp ANDP VSS cparasitic c=10f
XWbndp BNDP VSS cparasitic c=5f
XWaa3p AA3P VSS cparasitic c=5f
XWba3p BA3P VSS cparasitic c=5f
XWaa4p AA4P VSS cparasitic c=5f
XWba4p BA4P VSS cparasitic c=5f
XWandn ANDN VSS cparasitic c=10f
XWbndn BNDN VSS cparasitic c=5f
XWaa3n AA3N VSS cparasitic c=5f
XWba3n BA3N VSS cparasitic c=5f
XWaa4n AA4N VSS cparasitic c=5f
XWba4n BA4N VSS cparasitic c=5f
.ends integrator2
