* Core of integrator 1: OTA1, its CMFB and the input, DAC and feedback arrays
.subckt integrator1_core SUMP SUMN OUTP OUTN INTOPP INTOPN INBOTP INBOTN DACTOPP DACTOPN DACBOTP0 DACBOTP1 DACBOTP2 DACBOTP3 DACBOTP4 DACBOTP5 DACBOTP6 DACBOTN0 DACBOTN1 DACBOTN2 DACBOTN3 DACBOTN4 DACBOTN5 DACBOTN6 VCM VBP VBPC VBNC VBN PHR PHRB PHS PHSB VDD VSS

* OTA1: SUMP is its inverting input for OUTP, so a charge q into SUMP moves OUTP by -q/Cf1
Xota SUMN SUMP OUTP OUTN CMC VBP VBPC VBNC VBN VDD VSS ota1
Xcmfb OUTP OUTN CMC VCM VBN PHR PHRB PHS PHSB VDD VSS sc_cmfb

* input array P, 7 Cu sharing both plates; unit cells kept for the later input swapping
XCinP0 INTOPP INBOTP cap_cmim w=7u l=7u
XCinP1 INTOPP INBOTP cap_cmim w=7u l=7u
XCinP2 INTOPP INBOTP cap_cmim w=7u l=7u
XCinP3 INTOPP INBOTP cap_cmim w=7u l=7u
XCinP4 INTOPP INBOTP cap_cmim w=7u l=7u
XCinP5 INTOPP INBOTP cap_cmim w=7u l=7u
XCinP6 INTOPP INBOTP cap_cmim w=7u l=7u

* input array N, 7 Cu sharing both plates; unit cells kept for the later input swapping
XCinN0 INTOPN INBOTN cap_cmim w=7u l=7u
XCinN1 INTOPN INBOTN cap_cmim w=7u l=7u
XCinN2 INTOPN INBOTN cap_cmim w=7u l=7u
XCinN3 INTOPN INBOTN cap_cmim w=7u l=7u
XCinN4 INTOPN INBOTN cap_cmim w=7u l=7u
XCinN5 INTOPN INBOTN cap_cmim w=7u l=7u
XCinN6 INTOPN INBOTN cap_cmim w=7u l=7u

* DAC array P, one Cu a unit, bottom plates driven one by one
XCdacP0 DACTOPP DACBOTP0 cap_cmim w=7u l=7u
XCdacP1 DACTOPP DACBOTP1 cap_cmim w=7u l=7u
XCdacP2 DACTOPP DACBOTP2 cap_cmim w=7u l=7u
XCdacP3 DACTOPP DACBOTP3 cap_cmim w=7u l=7u
XCdacP4 DACTOPP DACBOTP4 cap_cmim w=7u l=7u
XCdacP5 DACTOPP DACBOTP5 cap_cmim w=7u l=7u
XCdacP6 DACTOPP DACBOTP6 cap_cmim w=7u l=7u

* DAC array N, one Cu a unit, bottom plates driven one by one
XCdacN0 DACTOPN DACBOTN0 cap_cmim w=7u l=7u
XCdacN1 DACTOPN DACBOTN1 cap_cmim w=7u l=7u
XCdacN2 DACTOPN DACBOTN2 cap_cmim w=7u l=7u
XCdacN3 DACTOPN DACBOTN3 cap_cmim w=7u l=7u
XCdacN4 DACTOPN DACBOTN4 cap_cmim w=7u l=7u
XCdacN5 DACTOPN DACBOTN5 cap_cmim w=7u l=7u
XCdacN6 DACTOPN DACBOTN6 cap_cmim w=7u l=7u

* feedback Cf1 P, 56 Cu so that a1 = 2 x 7 Cu / 56 Cu = 1/4
XCfP0 SUMP OUTP cap_cmim w=7u l=7u
XCfP1 SUMP OUTP cap_cmim w=7u l=7u
XCfP2 SUMP OUTP cap_cmim w=7u l=7u
XCfP3 SUMP OUTP cap_cmim w=7u l=7u
XCfP4 SUMP OUTP cap_cmim w=7u l=7u
XCfP5 SUMP OUTP cap_cmim w=7u l=7u
XCfP6 SUMP OUTP cap_cmim w=7u l=7u
XCfP7 SUMP OUTP cap_cmim w=7u l=7u
XCfP8 SUMP OUTP cap_cmim w=7u l=7u
XCfP9 SUMP OUTP cap_cmim w=7u l=7u
XCfP10 SUMP OUTP cap_cmim w=7u l=7u
XCfP11 SUMP OUTP cap_cmim w=7u l=7u
XCfP12 SUMP OUTP cap_cmim w=7u l=7u
XCfP13 SUMP OUTP cap_cmim w=7u l=7u
XCfP14 SUMP OUTP cap_cmim w=7u l=7u
XCfP15 SUMP OUTP cap_cmim w=7u l=7u
XCfP16 SUMP OUTP cap_cmim w=7u l=7u
XCfP17 SUMP OUTP cap_cmim w=7u l=7u
XCfP18 SUMP OUTP cap_cmim w=7u l=7u
XCfP19 SUMP OUTP cap_cmim w=7u l=7u
XCfP20 SUMP OUTP cap_cmim w=7u l=7u
XCfP21 SUMP OUTP cap_cmim w=7u l=7u
XCfP22 SUMP OUTP cap_cmim w=7u l=7u
XCfP23 SUMP OUTP cap_cmim w=7u l=7u
XCfP24 SUMP OUTP cap_cmim w=7u l=7u
XCfP25 SUMP OUTP cap_cmim w=7u l=7u
XCfP26 SUMP OUTP cap_cmim w=7u l=7u
XCfP27 SUMP OUTP cap_cmim w=7u l=7u
XCfP28 SUMP OUTP cap_cmim w=7u l=7u
XCfP29 SUMP OUTP cap_cmim w=7u l=7u
XCfP30 SUMP OUTP cap_cmim w=7u l=7u
XCfP31 SUMP OUTP cap_cmim w=7u l=7u
XCfP32 SUMP OUTP cap_cmim w=7u l=7u
XCfP33 SUMP OUTP cap_cmim w=7u l=7u
XCfP34 SUMP OUTP cap_cmim w=7u l=7u
XCfP35 SUMP OUTP cap_cmim w=7u l=7u
XCfP36 SUMP OUTP cap_cmim w=7u l=7u
XCfP37 SUMP OUTP cap_cmim w=7u l=7u
XCfP38 SUMP OUTP cap_cmim w=7u l=7u
XCfP39 SUMP OUTP cap_cmim w=7u l=7u
XCfP40 SUMP OUTP cap_cmim w=7u l=7u
XCfP41 SUMP OUTP cap_cmim w=7u l=7u
XCfP42 SUMP OUTP cap_cmim w=7u l=7u
XCfP43 SUMP OUTP cap_cmim w=7u l=7u
XCfP44 SUMP OUTP cap_cmim w=7u l=7u
XCfP45 SUMP OUTP cap_cmim w=7u l=7u
XCfP46 SUMP OUTP cap_cmim w=7u l=7u
XCfP47 SUMP OUTP cap_cmim w=7u l=7u
XCfP48 SUMP OUTP cap_cmim w=7u l=7u
XCfP49 SUMP OUTP cap_cmim w=7u l=7u
XCfP50 SUMP OUTP cap_cmim w=7u l=7u
XCfP51 SUMP OUTP cap_cmim w=7u l=7u
XCfP52 SUMP OUTP cap_cmim w=7u l=7u
XCfP53 SUMP OUTP cap_cmim w=7u l=7u
XCfP54 SUMP OUTP cap_cmim w=7u l=7u
XCfP55 SUMP OUTP cap_cmim w=7u l=7u

* feedback Cf1 N, 56 Cu so that a1 = 2 x 7 Cu / 56 Cu = 1/4
XCfN0 SUMN OUTN cap_cmim w=7u l=7u
XCfN1 SUMN OUTN cap_cmim w=7u l=7u
XCfN2 SUMN OUTN cap_cmim w=7u l=7u
XCfN3 SUMN OUTN cap_cmim w=7u l=7u
XCfN4 SUMN OUTN cap_cmim w=7u l=7u
XCfN5 SUMN OUTN cap_cmim w=7u l=7u
XCfN6 SUMN OUTN cap_cmim w=7u l=7u
XCfN7 SUMN OUTN cap_cmim w=7u l=7u
XCfN8 SUMN OUTN cap_cmim w=7u l=7u
XCfN9 SUMN OUTN cap_cmim w=7u l=7u
XCfN10 SUMN OUTN cap_cmim w=7u l=7u
XCfN11 SUMN OUTN cap_cmim w=7u l=7u
XCfN12 SUMN OUTN cap_cmim w=7u l=7u
XCfN13 SUMN OUTN cap_cmim w=7u l=7u
XCfN14 SUMN OUTN cap_cmim w=7u l=7u
XCfN15 SUMN OUTN cap_cmim w=7u l=7u
XCfN16 SUMN OUTN cap_cmim w=7u l=7u
XCfN17 SUMN OUTN cap_cmim w=7u l=7u
XCfN18 SUMN OUTN cap_cmim w=7u l=7u
XCfN19 SUMN OUTN cap_cmim w=7u l=7u
XCfN20 SUMN OUTN cap_cmim w=7u l=7u
XCfN21 SUMN OUTN cap_cmim w=7u l=7u
XCfN22 SUMN OUTN cap_cmim w=7u l=7u
XCfN23 SUMN OUTN cap_cmim w=7u l=7u
XCfN24 SUMN OUTN cap_cmim w=7u l=7u
XCfN25 SUMN OUTN cap_cmim w=7u l=7u
XCfN26 SUMN OUTN cap_cmim w=7u l=7u
XCfN27 SUMN OUTN cap_cmim w=7u l=7u
XCfN28 SUMN OUTN cap_cmim w=7u l=7u
XCfN29 SUMN OUTN cap_cmim w=7u l=7u
XCfN30 SUMN OUTN cap_cmim w=7u l=7u
XCfN31 SUMN OUTN cap_cmim w=7u l=7u
XCfN32 SUMN OUTN cap_cmim w=7u l=7u
XCfN33 SUMN OUTN cap_cmim w=7u l=7u
XCfN34 SUMN OUTN cap_cmim w=7u l=7u
XCfN35 SUMN OUTN cap_cmim w=7u l=7u
XCfN36 SUMN OUTN cap_cmim w=7u l=7u
XCfN37 SUMN OUTN cap_cmim w=7u l=7u
XCfN38 SUMN OUTN cap_cmim w=7u l=7u
XCfN39 SUMN OUTN cap_cmim w=7u l=7u
XCfN40 SUMN OUTN cap_cmim w=7u l=7u
XCfN41 SUMN OUTN cap_cmim w=7u l=7u
XCfN42 SUMN OUTN cap_cmim w=7u l=7u
XCfN43 SUMN OUTN cap_cmim w=7u l=7u
XCfN44 SUMN OUTN cap_cmim w=7u l=7u
XCfN45 SUMN OUTN cap_cmim w=7u l=7u
XCfN46 SUMN OUTN cap_cmim w=7u l=7u
XCfN47 SUMN OUTN cap_cmim w=7u l=7u
XCfN48 SUMN OUTN cap_cmim w=7u l=7u
XCfN49 SUMN OUTN cap_cmim w=7u l=7u
XCfN50 SUMN OUTN cap_cmim w=7u l=7u
XCfN51 SUMN OUTN cap_cmim w=7u l=7u
XCfN52 SUMN OUTN cap_cmim w=7u l=7u
XCfN53 SUMN OUTN cap_cmim w=7u l=7u
XCfN54 SUMN OUTN cap_cmim w=7u l=7u
XCfN55 SUMN OUTN cap_cmim w=7u l=7u
.ends integrator1_core
