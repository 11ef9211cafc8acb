* passive switched-capacitor adder, Y = g (U + 2 V2) / 3
.subckt adder UP UN V2P V2N YP YN VCM PH1 PH1B PH2 PH2B VDD VSS

* summing capacitors, one Cu for U and two for V2, top plates on Y
XCup YP ubottomp cap_cmim w=7u l=7u
XCvp1 YP vbottomp cap_cmim w=7u l=7u
XCvp2 YP vbottomp cap_cmim w=7u l=7u
XCun YN ubottomn cap_cmim w=7u l=7u
XCvn1 YN vbottomn cap_cmim w=7u l=7u
XCvn2 YN vbottomn cap_cmim w=7u l=7u

* Phase 1: bottom plates to U and V2, from the rising edge of PH1 until PH2 rises. Held
* this way, Y keeps all of 3 Cu through the comparator decision, which starts after PH1
* has fallen. With the plates left floating, Y was down to about 35 fF and the kickback
* of the seven comparators pulled its common mode down by 300 mV.
* The latch gives both polarities, so PH1B is left unconnected.
Xsum sum PH2 sumb VDD VSS sg13g2_nor2_1
Xsumb sumb PH1 sum VDD VSS sg13g2_nor2_1

* transmission gates, since U spans 0.3 to 0.9 V; 0.5 um settles a plate in a few ns
XMupn UP sum ubottomp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMupp UP sumb ubottomp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMunn UN sum ubottomn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMunp UN sumb ubottomn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMvpn V2P sum vbottomp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMvpp V2P sumb vbottomp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMvnn V2N sum vbottomn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMvnp V2N sumb vbottomn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* phase 2: both plates to VCM, same gates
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
