* StrongARM comparator with a threshold pair, and a set-reset latch that holds OUT
.subckt comparator INP INN THP THN LATCH OUT VDD VSS

* tail
* pulls the tail to VSS within the first nanosecond of evaluation
XMT tail LATCH VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1

* input and threshold pairs
* 2.1 um2 each for 2.7 mV of Vth sigma (nmos 3.9 mV um), about 5.4 mV for the four;
* gm/ID 5.4 to 5.8 at VGS 0.6 V between L 0.5u and 1u (gmid_nmos_tt)
XM1 left INP tail VSS sg13_lv_nmos w=3u l=0.7u ng=1
XM2 left THN tail VSS sg13_lv_nmos w=3u l=0.7u ng=1
XM3 right INN tail VSS sg13_lv_nmos w=3u l=0.7u ng=1
XM4 right THP tail VSS sg13_lv_nmos w=3u l=0.7u ng=1

* Kickback neutralisation. LATCH rising puts back on each input about the charge that its gate
* draws when the tail falls, so the inputs stay near their levels through the decision: a pair
* pulled down towards its threshold voltage weighs the common mode of its two inputs as much as
* their difference. 4.1 fF each; at slow_cold they move the threshold scale from 0.90 to 0.94.
XCnp INP LATCH cap_cmim w=1.6u l=1.6u
XCnn INN LATCH cap_cmim w=1.6u l=1.6u
XCtp THP LATCH cap_cmim w=1.6u l=1.6u
XCtn THN LATCH cap_cmim w=1.6u l=1.6u

* regenerative latch
* 0.75 um2 each, so their mismatch divided by the pair gain stays below that of the pairs
XM5 outl outr left VSS sg13_lv_nmos w=1.5u l=0.5u ng=1
XM6 outr outl right VSS sg13_lv_nmos w=1.5u l=0.5u ng=1
XM7 outl outr VDD VDD sg13_lv_pmos w=1.5u l=0.5u ng=1
XM8 outr outl VDD VDD sg13_lv_pmos w=1.5u l=0.5u ng=1

* Precharge of the latch nodes only, minimum size. The pair drains follow through XM5
* and XM6 to VDD - Vth, which keeps the floating tail lower in precharge (0.57 V at tt
* against 0.81 V with the drains on VDD) and so halves the charge that the pairs draw
* from their inputs when LATCH rises.
XM9 outl LATCH VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM10 outr LATCH VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* The latch nodes are buffered before the set-reset latch. Driven directly, the latch
* output kicked back into the node it was about to follow and added about 11 mV of
* hysteresis.
Xbufl set outl VDD VSS sg13g2_inv_1
Xbufr reset outr VDD VSS sg13g2_inv_1

* set-reset latch, set when outl falls
Xhold OUT reset outb VDD VSS sg13g2_nor2_1
Xholdb outb set OUT VDD VSS sg13g2_nor2_1

* wire loads: the latch nodes and their buffers are local, OUT runs to the DWA pins
XWl outl VSS cparasitic c=1f
XWr outr VSS cparasitic c=1f
XWo OUT VSS cparasitic c=3f
.ends
