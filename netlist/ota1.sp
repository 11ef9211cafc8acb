* ota1: fully differential folded cascode, PMOS input pair
.subckt ota1 INP INN OUTP OUTN CMC VBP VBPC VBNC VBN VDD VSS

* tail
XMT tail VBP VDD VDD sg13_lv_pmos w=18u l=6u ng=12

* input pair
XM1 foldn INP tail tail sg13_lv_pmos w=40u l=1.5u ng=8
XM2 foldp INN tail tail sg13_lv_pmos w=40u l=1.5u ng=8

* sinks
XMS1 foldn CMC VSS VSS sg13_lv_nmos w=15u l=4u ng=9
XMS2 foldp CMC VSS VSS sg13_lv_nmos w=15u l=4u ng=9

* nmos cascodes
XMNC1 OUTN VBNC foldn VSS sg13_lv_nmos w=16u l=4u ng=3
XMNC2 OUTP VBNC foldp VSS sg13_lv_nmos w=16u l=4u ng=3

* pmos cascodes
XMPC1 OUTN VBPC topn VDD sg13_lv_pmos w=5u l=1u ng=3
XMPC2 OUTP VBPC topp VDD sg13_lv_pmos w=5u l=1u ng=3

* sources
XMPS1 topn VBP VDD VDD sg13_lv_pmos w=4.5u l=6u ng=3
XMPS2 topp VBP VDD VDD sg13_lv_pmos w=4.5u l=6u ng=3
.ends ota1
