* passive switched-capacitor adder, Y = g (U + 2 V2) / 3
.subckt adder UP UN V2P V2N YP YN VCM PH1 PH1B PH2 PH2B VDD VSS

* summing capacitors, one Cu for U and two for V2, top plates on Y
XCup YP ubottomp cap_cmim w=7u l=7u
XCvp1 YP vbottomp cap_cmim w=7u l=7u
XCvp2 YP vbottomp cap_cmim w=7u l=7u
XCun YN ubottomn cap_cmim w=7u l=7u
XCvn1 YN vbottomn cap_cmim w=7u l=7u
XCvn2 YN vbottomn cap_cmim w=7u l=7u

* Bottom-plate holds. The bottom plates leave U and V2 when PH1 falls, before LATCH rises, so
* the comparators kick back into capacitors alone: Y then has the same capacitance at every
* corner, and the hold capacitors of the ladder are ratioed to it. Left on the mid-rail gates,
* the plates floated behind them for the first nanoseconds of a decision and Y lost most of its
* 3 Cu there, by an amount that changed with the corner. V2 gets the smaller hold, since OTA2
* charges it in every phase 1. Through the decision Y has 114 fF to ground in series.
XChup ubottomp VSS cap_cmim w=7u l=14u
XChun ubottomn VSS cap_cmim w=7u l=14u
XChvp vbottomp VSS cap_cmim w=7u l=7u
XChvn vbottomn VSS cap_cmim w=7u l=7u

* phase 1: bottom plates to U and V2
* transmission gates, since U spans 0.3 to 0.9 V; at 0.6 V they are 16 kOhm at tt and 184 kOhm
* at slow_cold (delay_switches), which settles a plate with its hold in 0.4 us
XMupn UP PH1 ubottomp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMupp UP PH1B ubottomp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMunn UN PH1 ubottomn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMunp UN PH1B ubottomn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMvpn V2P PH1 vbottomp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMvpp V2P PH1B vbottomp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMvnn V2N PH1 vbottomn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMvnp V2N PH1B vbottomn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* phase 2: every plate to VCM, same gates
XMrupn VCM PH2 ubottomp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrupp VCM PH2B ubottomp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMrunn VCM PH2 ubottomn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrunp VCM PH2B ubottomn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMrvpn VCM PH2 vbottomp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrvpp VCM PH2B vbottomp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMrvnn VCM PH2 vbottomn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrvnp VCM PH2B vbottomn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMrypn VCM PH2 YP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrypp VCM PH2B YP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMrynn VCM PH2 YN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrynp VCM PH2B YN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* wiring: Y runs to the seven comparators, the bottom plates stay local
XCwp YP VSS cparasitic c=10f
XCwn YN VSS cparasitic c=10f
XCwup ubottomp VSS cparasitic c=3f
XCwun ubottomn VSS cparasitic c=3f
XCwvp vbottomp VSS cparasitic c=5f
XCwvn vbottomn VSS cparasitic c=5f
.ends
