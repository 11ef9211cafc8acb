* ota2: ota1 at half current with a small input pair
.subckt ota2 INP INN OUTP OUTN CMC VBP VBPC VBNC VBN VDD VSS

* VBN is not used here: the sinks run entirely from CMC, which the CMFB settles at VBN.

* tail
* 6 source units of 62.5 nA, same density as in ota1
XMT tail VBP VDD VDD sg13_lv_pmos w=9u l=6u ng=6

* input pair
* gm/ID 30 at 19 nA/um, L 0.5u (gmid_pmos_tt), 23 in scan at fast_hot for 18 uS, which
* gives the 250 ns closed-loop time constant; small for a small summing-node load
XM1 foldn INP tail tail sg13_lv_pmos w=10u l=0.5u ng=2
XM2 foldp INN tail tail sg13_lv_pmos w=10u l=0.5u ng=2

* sinks
* 4.5 units, ota1's density
XMS1 foldn CMC VSS VSS sg13_lv_nmos w=7.5u l=4u ng=3
XMS2 foldp CMC VSS VSS sg13_lv_nmos w=7.5u l=4u ng=3

* nmos cascodes
* ota1's density, half the width
XMNC1 OUTN VBNC foldn VSS sg13_lv_nmos w=10u l=5u ng=2
XMNC2 OUTP VBNC foldp VSS sg13_lv_nmos w=10u l=5u ng=2

* pmos cascodes
* ota1's density, half the width
XMPC1 OUTN VBPC topn VDD sg13_lv_pmos w=2.5u l=1u ng=1
XMPC2 OUTP VBPC topp VDD sg13_lv_pmos w=2.5u l=1u ng=1

* sources
* 1.5 units, ota1's density
XMPS1 topn VBP VDD VDD sg13_lv_pmos w=2.25u l=6u ng=1
XMPS2 topp VBP VDD VDD sg13_lv_pmos w=2.25u l=6u ng=1
.ends ota2
