* sc_cmfb: switched-capacitor common-mode feedback
.subckt sc_cmfb OUTP OUTN CMC VCM VBN PHR PHRB PHS PHSB VDD VSS

* sense
* one Cu each
XCSP CMC OUTP cap_cmim w=7u l=7u
XCSN CMC OUTN cap_cmim w=7u l=7u

* refresh
* two Cu each: Cr = 2 Cs leaves a third of the common-mode error each clock, and halves the offset
* that the channel charge of the top switches, left on Cr when PHR falls, puts on the output
* common mode
XCRP1 topp botp cap_cmim w=7u l=7u
XCRP2 topp botp cap_cmim w=7u l=7u
XCRN1 topn botn cap_cmim w=7u l=7u
XCRN2 topn botn cap_cmim w=7u l=7u

* refresh from VCM and VBN while PHR is high
* every switch is minimum size: charge injection sets the output common-mode error
XRPN botp PHR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XRPP botp PHRB VCM VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XRNN botn PHR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XRNP botn PHRB VCM VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XRPB topp PHR VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XRNB topn PHR VBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* share with the sense caps while PHS is high
XSPN botp PHS OUTP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XSPP botp PHSB OUTP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XSNN botn PHS OUTN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XSNP botn PHSB OUTN VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XSPB topp PHS CMC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XSNB topn PHS CMC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends sc_cmfb
