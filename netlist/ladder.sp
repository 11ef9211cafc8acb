* rhigh string of the flash thresholds, taps scaled to the adder gain g = 0.747 and held through each decision
.subckt ladder VREFP VREFN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 P1 P1B VDD VSS

* Lengths come from rhigh at w 0.5u, which simulates as 3238 Ohm/um plus 320 Ohm of
* heads at tt. The string is 1 MOhm, so it draws 0.6 uA from the references. g is the adder's
* gain with the flash as its load, 0.706 to 0.741 over the corners in the flash bench; 0.747
* centres the trip points on U over the corners and both speeds.

* end sections, 0.3 V - 3 x 21.35 mV each (393.3 kOhm)
XRtop VREFP string6 VSS rhigh w=0.5u l=121.35u
XRbottom string0 VREFN VSS rhigh w=0.5u l=121.35u

* one step of 28.57 mV x g = 21.35 mV between taps (35.6 kOhm)
XR65 string6 string5 VSS rhigh w=0.5u l=10.89u
XR54 string5 string4 VSS rhigh w=0.5u l=10.89u
XR43 string4 string3 VSS rhigh w=0.5u l=10.89u
XR32 string3 string2 VSS rhigh w=0.5u l=10.89u
XR21 string2 string1 VSS rhigh w=0.5u l=10.89u
XR10 string1 string0 VSS rhigh w=0.5u l=10.89u

* Tap isolation. Each tap leaves the string when PH1 falls, before LATCH rises, so that the
* kickback of the comparators stays on the tap as it stays on Y. A tap holds two threshold gates
* and Y holds seven input gates, so each tap gets 2/7 of the 114 fF that Y has through the
* decision: every gate of a comparator then sees the same capacitance, the kickback moves both
* of its inputs alike and the threshold keeps its scale at every corner.
* minimum gates: 600 kOhm at 0.6 V at slow_cold (delay_switches, scaled to 0.15u), 20 ns with
* the hold, against 1.5 us of phase 1 in scan
XMn0 string0 P1 TAP0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMp0 string0 P1B TAP0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMn1 string1 P1 TAP1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMp1 string1 P1B TAP1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMn2 string2 P1 TAP2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMp2 string2 P1B TAP2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMn3 string3 P1 TAP3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMp3 string3 P1B TAP3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMn4 string4 P1 TAP4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMp4 string4 P1B TAP4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMn5 string5 P1 TAP5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMp5 string5 P1B TAP5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMn6 string6 P1 TAP6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMp6 string6 P1B TAP6 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* hold capacitors, 22.3 fF, plus 10 fF of tap wire
XC0 TAP0 VSS cap_cmim w=3.8u l=3.8u
XC1 TAP1 VSS cap_cmim w=3.8u l=3.8u
XC2 TAP2 VSS cap_cmim w=3.8u l=3.8u
XC3 TAP3 VSS cap_cmim w=3.8u l=3.8u
XC4 TAP4 VSS cap_cmim w=3.8u l=3.8u
XC5 TAP5 VSS cap_cmim w=3.8u l=3.8u
XC6 TAP6 VSS cap_cmim w=3.8u l=3.8u

* wiring: each tap runs to two comparators, the string stays local
XWt0 TAP0 VSS cparasitic c=10f
XWt1 TAP1 VSS cparasitic c=10f
XWt2 TAP2 VSS cparasitic c=10f
XWt3 TAP3 VSS cparasitic c=10f
XWt4 TAP4 VSS cparasitic c=10f
XWt5 TAP5 VSS cparasitic c=10f
XWt6 TAP6 VSS cparasitic c=10f
XWs0 string0 VSS cparasitic c=3f
XWs1 string1 VSS cparasitic c=3f
XWs2 string2 VSS cparasitic c=3f
XWs3 string3 VSS cparasitic c=3f
XWs4 string4 VSS cparasitic c=3f
XWs5 string5 VSS cparasitic c=3f
XWs6 string6 VSS cparasitic c=3f
.ends
