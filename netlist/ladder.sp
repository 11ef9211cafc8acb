* rhigh string of the flash thresholds, taps scaled to the adder gain g = 0.81
.subckt ladder VREFP VREFN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 VSS

* Lengths come from rhigh at w 0.5u, which simulates as 3238 Ohm/um plus 320 Ohm of
* heads at tt. The string is 1 MOhm, so it draws 0.6 uA from the references.

* end sections, 0.3 V - 3 x 23.2 mV each (384 kOhm)
XRtop VREFP TAP6 VSS rhigh w=0.5u l=118.545u
XRbottom TAP0 VREFN VSS rhigh w=0.5u l=118.545u

* one step of 28.6 mV x g = 23.2 mV between taps (38.6 kOhm)
XR65 TAP6 TAP5 VSS rhigh w=0.5u l=11.825u
XR54 TAP5 TAP4 VSS rhigh w=0.5u l=11.825u
XR43 TAP4 TAP3 VSS rhigh w=0.5u l=11.825u
XR32 TAP3 TAP2 VSS rhigh w=0.5u l=11.825u
XR21 TAP2 TAP1 VSS rhigh w=0.5u l=11.825u
XR10 TAP1 TAP0 VSS rhigh w=0.5u l=11.825u
.ends
