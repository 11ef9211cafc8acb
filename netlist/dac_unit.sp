* one DAC unit: bottom-plate switches of a P and an N unit capacitor, steered by the unit's selection
.subckt dac_unit SEL P1D P2E VREFP VREFN BOTP BOTN VDD VSS

* steering: UP = SEL ? P1D : P2E, high while the P plate belongs on VREFP and the N plate on VREFN.
* Both lines are low from the rise of P2 to the fall of LATCH, while the selection changes, so UP
* does not move with it.
Xselb selb SEL VDD VSS sg13g2_inv_1
* minimum transmission gates: each drives one inverter and two switch gates
XMsn P1D SEL up VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp P1D selb up VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMun P2E selb up VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMup P2E SEL up VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Xdown down up VDD VSS sg13g2_inv_1

* Each plate hangs on one PMOS to VREFP and one NMOS to VREFN with a common gate. While that gate
* passes between VREFN + Vtn and VREFP - |Vtp| both are off, so the plate breaks before it makes
* without a driver of its own, and a gate at either rail leaves the off switch 0.3 V into cut-off.
* 0.5 um switches settle a unit capacitor through 100 Ohm to 0.1 mV in under 10 ns.
XMpn BOTP down VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpp BOTP down VREFP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* N half, the mirror image
XMnn BOTN up VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnp BOTN up VREFP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends dac_unit
