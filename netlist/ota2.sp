* ota2: half-current copy of ota1 with a small input pair
.subckt ota2 INP INN OUTP OUTN CMC VBP VBPC VBNC VBN VDD VSS

* tail
XMT tail VBP VDD VDD sg13_lv_pmos w=9u l=6u ng=6

* input pair
XM1 foldn INP tail tail sg13_lv_pmos w=10u l=0.5u ng=2
XM2 foldp INN tail tail sg13_lv_pmos w=10u l=0.5u ng=2

* sinks
XMS1 foldn CMC VSS VSS sg13_lv_nmos w=7.5u l=4u ng=3
XMS2 foldp CMC VSS VSS sg13_lv_nmos w=7.5u l=4u ng=3

* nmos cascodes
XMNC1 OUTN VBNC foldn VSS sg13_lv_nmos w=8u l=4u ng=2
XMNC2 OUTP VBNC foldp VSS sg13_lv_nmos w=8u l=4u ng=2

* pmos cascodes
XMPC1 OUTN VBPC topn VDD sg13_lv_pmos w=2.5u l=1u ng=1
XMPC2 OUTP VBPC topp VDD sg13_lv_pmos w=2.5u l=1u ng=1

* sources
XMPS1 topn VBP VDD VDD sg13_lv_pmos w=2.25u l=6u ng=1
XMPS2 topp VBP VDD VDD sg13_lv_pmos w=2.25u l=6u ng=1
.ends ota2
