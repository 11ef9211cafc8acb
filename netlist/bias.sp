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
* half units, 31 nA, and three more switched in by SCAN
XC1 c1 gate VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XC2 VBPC IBIAS c1 VSS sg13_lv_nmos w=1u l=1u ng=1
XC3 c3 gate VSS VSS sg13_lv_nmos w=3u l=4u ng=3
XC4 c4 IBIAS c3 VSS sg13_lv_nmos w=3u l=1u ng=3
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

* leg to vbn
* one source unit with its cascode; VBN is the gate of one sink unit of ota1
XN1 n1 VBP VDD VDD sg13_lv_pmos w=1.5u l=6u ng=1
XN2 VBN VBPC n1 VDD sg13_lv_pmos w=1.667u l=1u ng=1
XMN VBN VBN VSS VSS sg13_lv_nmos w=1.667u l=4u ng=1

* leg to the vbnc stack
* half a source unit
XK1 k1 VBP VDD VDD sg13_lv_pmos w=0.75u l=6u ng=1
XK2 VBNC VBPC k1 VDD sg13_lv_pmos w=0.833u l=1u ng=1
* gm/ID 13 at 780 nA/um per L 4u square (gmid_nmos_tt): the bottom device sets the fold
* nodes near 0.19 V in precision and 0.29 V in scan
XNB nb VBNC VSS VSS sg13_lv_nmos w=0.2u l=20u ng=1
XNT VBNC VBNC nb VSS sg13_lv_nmos w=0.33u l=4u ng=1
.ends bias
