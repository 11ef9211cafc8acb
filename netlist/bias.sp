* bias: mirrors IBIAS into the OTA bias lines, fourfold when SCAN is high
.subckt bias IBIAS SCAN SCANB VBP VBPC VBNC VBN VDD VSS

* SCANB is not used: the PMOS legs follow VBP, which already carries the fourfold current.

* input stack
* 4 units of 62.5 nA; gm/ID 28 at 31 nA/um, L 4u (gmid_nmos_tt) keeps IBIAS near 0.6 V at slow_cold
XR1 gate gate VSS VSS sg13_lv_nmos w=8u l=4u ng=4
* cascode, so that the legs copy the input VDS
XR2 IBIAS IBIAS gate VSS sg13_lv_nmos w=8u l=1u ng=4

* leg to the vbp stack
* one unit, and three more switched in by SCAN
XP1 p1 gate VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XP2 VBP IBIAS p1 VSS sg13_lv_nmos w=2u l=1u ng=1
XP3 p3 gate VSS VSS sg13_lv_nmos w=6u l=4u ng=3
XP4 p4 IBIAS p3 VSS sg13_lv_nmos w=6u l=1u ng=3
XP5 VBP SCAN p4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* leg to the vbpc stack
* Half units, and three more switched in by SCAN; the 1u fingers carry 24 nA each rather than 31
* (narrow width). The cascodes are 0.35u wide, not 1u: in scan VBPC falls to 0.35 V at slow_cold,
* where 1u cascodes kept only 6 mV above their saturation voltage (blk_bias). At three times the
* current density the narrow ones sit lower on their sources, which XC1 and XC3 can spare.
XC1 c1 gate VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XC2 VBPC IBIAS c1 VSS sg13_lv_nmos w=0.35u l=1u ng=1
XC3 c3 gate VSS VSS sg13_lv_nmos w=3u l=4u ng=3
XC4 c4 IBIAS c3 VSS sg13_lv_nmos w=1.05u l=1u ng=3
XC5 VBPC SCAN c4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* vbp stack
* one source unit under one cascode finger of ota1, so its VDS copies the OTA sources'
XMP mp VBP VDD VDD sg13_lv_pmos w=1.5u l=6u ng=1
XMPC VBP VBPC mp VDD sg13_lv_pmos w=1.667u l=1u ng=1

* vbpc stack
* gm/ID 9 at 470 nA/um per L 4u square (gmid_pmos_tt): the bottom device sets the OTA source
* VDS at 0.2 V in precision and 0.32 V in scan, tracking their VDSsat
XPB pb VBPC VDD VDD sg13_lv_pmos w=0.2u l=12u ng=1
XPT VBPC VBPC pb VDD sg13_lv_pmos w=0.2u l=1u ng=1

* leg to vbn and vbnc
* one and a half source units with their cascode: the current of one sink finger of either OTA
XN1 n1 VBP VDD VDD sg13_lv_pmos w=2.25u l=6u ng=1
XN2 VBNC VBPC n1 VDD sg13_lv_pmos w=2.5u l=1u ng=1
* cascode replica, stacked on the sink replica: at four times the current density of the OTAs'
* nmos cascodes it sets VBNC 60 to 70 mV higher than a true replica would, so the folding nodes sit
* that far above VBN (0.17 V at fast_hot in precision) for DC gain; the sinks' VDS then exceeds the
* sink replica's by that nearly constant step at every corner, where it used to swing by +-0.1 V
XNT VBNC VBNC VBN VSS sg13_lv_nmos w=2.5u l=5u ng=1
* sink replica: one sink finger of either OTA; VBN is its gate and drain. 2.55u and not the
* finger's 2.5u puts VBN about 1.5 mV lower, which centres the output common modes against the offset
* that the CMFB switches and the drawn core add (output common modes of integrator 1 3 to 9 mV
* low at 2.4u, in the loop on the extracted core)
XMN VBN VBN VSS VSS sg13_lv_nmos w=2.55u l=4u ng=1

* Decoupling and wiring. The lines run across the core to both OTAs and are 0.4 to 1.5 MOhm nodes;
* VBN is also the refresh reference of both CMFBs, whose switches kick it every clock. About
* 0.5 pF each, to the rail that the line is referred to. VBP and VBPC get inverted PMOS gates
* (50 um2): with cap_cmim there, the transients of the OTA benches stopped with 'timestep too
* small' in their first picoseconds at tt and fast_hot, which an ideal capacitor did not do.
XDbp VDD VBP VDD VDD sg13_lv_pmos w=10u l=5u ng=2
XDbpc VDD VBPC VDD VDD sg13_lv_pmos w=10u l=5u ng=2
XDbnc VBNC VSS cap_cmim w=18u l=18u
XDbn VBN VSS cap_cmim w=18u l=18u
XWbp VBP VSS cparasitic c=50f
XWbpc VBPC VSS cparasitic c=50f
XWbnc VBNC VSS cparasitic c=50f
XWbn VBN VSS cparasitic c=50f
.ends bias
