* one DAC unit: bottom-plate switches of a P and an N unit capacitor, and their driver
.subckt dac_unit SEL PH1D PH2D VREFP VREFN BOTP BOTN VDD VSS

* phase steering: steer = SEL ? PH1D : PH2D, high while the P plate belongs on VREFP
Xselb selb SEL VDD VSS sg13g2_inv_1
* minimum transmission gates, since they drive only two gate inputs
XMsteer1n PH1D SEL steer VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsteer1p PH1D selb steer VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMsteer2n PH2D selb steer VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsteer2p PH2D SEL steer VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Xidle idle PH1D PH2D VDD VSS sg13g2_nor2_1

* Break-before-make driver. "down" puts the P plate on VREFN and the N plate on VREFP,
* "up" the reverse. Each side starts only after the last gate of the other side has
* turned off: up waits for downb, down waits for up. The feedback enters the NOR3 at
* its slowest input (A) to widen the margin.
Xdown down up idle steer VDD VSS sg13g2_nor3_1
Xdownb downb down VDD VSS sg13g2_inv_1
Xupb upb steer downb VDD VSS sg13g2_nand2_1
Xup up upb VDD VSS sg13g2_inv_1

* P half
* 0.5 um switches settle a unit capacitor through 100 Ohm to 0.1 mV in under 10 ns
XMpn BOTP down VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpp BOTP upb VREFP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* N half, the mirror image
XMnn BOTN up VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnp BOTN downb VREFP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
