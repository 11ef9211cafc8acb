* ota1: fully differential folded cascode with a PMOS input pair
.subckt ota1 INP INN OUTP OUTN CMC VBP VBPC VBNC VBN VDD VSS

* VBN is not used here: the sinks run entirely from CMC, which the CMFB settles at VBN,
* so that a sink-to-source current error moves CMC by only ID/gm instead of the output CM.

* tail
* 12 source units of 62.5 nA; gm/ID 18 at 64 nA/um per L 4u square (gmid_pmos_tt), 11 in scan,
* so VDSsat stays inside the 0.23 V left at slow_cold
XMT tail VBP VDD VDD sg13_lv_pmos w=18u l=6u ng=12

* input pair
* 60 um2 each for flicker and offset; gm/ID 30 at 15 nA/um per L 1u square (gmid_pmos_tt),
* 22 in scan at fast_hot for 35 uS; bulk on the tail for headroom at VCMI
XM1 foldn INP tail tail sg13_lv_pmos w=40u l=1.5u ng=8
XM2 foldp INN tail tail sg13_lv_pmos w=40u l=1.5u ng=8

* sinks
* 9 units as 6 fingers of 2.5u at 1.5 units each, the finger of the sink replica in bias, so
* that CMC settles at VBN at every corner; gm/ID 28 at 38 nA/um, L 4u (gmid_nmos_tt); 60 um2
* for flicker and offset; weak inversion keeps their gate leakage onto CMC near 4 pA a side
XMS1 foldn CMC VSS VSS sg13_lv_nmos w=15u l=4u ng=6
XMS2 foldp CMC VSS VSS sg13_lv_nmos w=15u l=4u ng=6

* nmos cascodes
* gm/ID 30 at 9 nA/um (gmid_nmos_tt): weak inversion keeps VDSsat near 0.1 V at 0.5 V out;
* L 5u for intrinsic gain, which sets the DC gain
XMNC1 OUTN VBNC foldn VSS sg13_lv_nmos w=20u l=5u ng=3
XMNC2 OUTP VBNC foldp VSS sg13_lv_nmos w=20u l=5u ng=3

* pmos cascodes
* gm/ID 28 at 38 nA/um, L 1u (gmid_pmos_tt): small VDSsat for 0.7 V out at 1.08 V
XMPC1 OUTN VBPC topn VDD sg13_lv_pmos w=5u l=1u ng=3
XMPC2 OUTP VBPC topp VDD sg13_lv_pmos w=5u l=1u ng=3

* sources
* 3 units, half the pair current; gm/ID 19 (gmid_pmos_tt, L 4u square) puts their gm at 0.3
* of the pair's, so 27 um2 keeps their flicker below the pair's
XMPS1 topn VBP VDD VDD sg13_lv_pmos w=4.5u l=6u ng=3
XMPS2 topp VBP VDD VDD sg13_lv_pmos w=4.5u l=6u ng=3
.ends ota1
