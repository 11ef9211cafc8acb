# junrot datasheet

Junrot is a second-order, modified feed-forward delta-sigma modulator for the cell-voltage channel of a
battery monitor on IHP SG13G2. It samples a differential input of up to ±0.6 V around 0.6 V against
references of 0.3 V and 0.9 V and returns a 3-bit thermometer code every clock. The feedback DAC has
seven unit capacitors, and a data-weighted-averaging pointer rotates them so that their mismatch is
shaped out of the signal band. Decimation is done off chip (the sinc3 of junrot/decimate.py is the
reference filter). Two speeds are selected by a pin:

| Speed | Clock | OSR | Output rate | Signal band | Integrator bias |
|---|---|---|---|---|---|
| Precision (SCAN = 0) | 19.2 kHz | 256 | 75 Hz | 0.1 to 18.75 Hz | 1x |
| Scan (SCAN = 1) | 307.2 kHz | 64 | 4.8 kHz | to 1.2 kHz | 4x |

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) | the only supply |
| INP, INN | analog in | 0.6 V ± 0.3 V each | input, ±0.6 V differential full scale |
| VREFP, VREFN | reference | 0.9 V, 0.3 V | DAC bottom plates and ladder ends |
| VCM | reference | 0.6 V | output common mode of both integrators, adder reset |
| VCMI | reference | 0.3 V | top-plate level and input common mode of both OTAs |
| IBIAS | current in | 250 nA | sunk into the bias block from a source tied to VDD |
| PH1, PH2, PH3, PH4, LATCH | clock in | 0 / VDD | non-overlapping phases from the host, 2 ns edges |
| SCAN | logic in | 0 / VDD | 0 precision, 1 scan |
| RSTN | logic in | 0 / VDD | low clears the DWA pointer and selection and holds both integrators at rest |
| T[6:0] | logic out | 0 / VDD | comparator decisions, a thermometer code |

## Phases

With T the clock period (52.08 µs in precision, 3.255 µs in scan), each phase is high over the part
of the clock below. PH3 and PH4 are PH1 of even and odd clocks. The DWA takes the code at the rise of
PH2, and the selection it makes is used in the next phase 1.

| Phase | High from | High until | Use |
|---|---|---|---|
| PH1, PH3/PH4 | 0 | T/2 - T/32 | input sampling, DAC charge into integrator 1, integrator 2, adder |
| LATCH | T/2 - T/32 + T/256 | T - T/16 | comparator decision |
| PH2 | T/2 | T - T/32 | input charge into integrator 1, DAC reference sampling |

RSTN is held low for two clocks once the supply, references and IBIAS are up, and released between the
rise of LATCH and the rise of PH2 of the third clock.

## Operating conditions

| Item | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 °C |
| References | 0.9 V and 0.3 V, 0.6 V and 0.3 V for VCM and VCMI, each through at most 100 Ω |
| Input source | up to 1 kΩ each side |
| Bias current | 250 nA |

The three corners below are tt (1.2 V, 27 °C), slow_cold (ss, 1.08 V, -40 °C, passives wcs) and
fast_hot (ff, 1.32 V, 85 °C, passives bcs).

## Input current

The input sees only the sampling capacitors behind the bootstrapped switches. Each clock an input pin
recharges the input array of its own side and of the other side by Cs·Vdiff each (Cs = 7 Cu =
522 fF), so its mean current is 2·Cs·fs·Vdiff, a differential input resistance of 1/(2·Cs·fs). This
is an estimate from the capacitance, not a simulated figure.

| Speed | Input resistance | Mean current at 0.6 V differential |
|---|---|---|
| Precision | 50 MΩ | 12 nA |
| Scan | 3.1 MΩ | 192 nA |

## Area

The core of integrator 1 (OTA1, its common-mode feedback and the input, DAC and feedback arrays) is
drawn, 154.6 µm by 217 µm, and its area in the table under Results is signoff's figure for the
analog configuration. The rest is not drawn yet. Counted from its devices at the density of the
drawn core (about 45 unit capacitors, 416 MOS, the ladder and the DWA logic, whose routed block
holds 2,186 µm² of cells), it comes to about 15,000 µm².

## Results

Every row of the specification and of the project is listed with its worst figure at each corner and
where the figure comes from: the transistor schematic (with the extracted core of integrator 1 where
the bench holds it), the extracted core alone, the real-number model, or the logic.

<!-- tables: written by python3 -m junrot.datasheet from the signoff run; do not edit -->
<!-- end of tables -->

The noise row is an estimate: ngspice has no periodic noise analysis, so the model adds OTA1's noise
from .noise and the kT/C noise of the sampling capacitors as seeded sequences (doc/model.md).

## Plots

The model's output spectrum at precision speed and tt, with 0.1 V in and the noise sequences applied;
the shaded band is the signal band.

![Model output spectrum](plots/spectrum.png)

The model's DC INL over 33 levels from -0.56 V to 0.56 V after a best-fit line, at every corner and
both speeds, with the DWA rotating and one fixed draw of unit mismatch and comparator offsets.

![Model INL](plots/inl.png)

The transistor loop's mean-code error at each corner, both speeds.

![Mean-code error](plots/mean_code.png)

The drawn core of integrator 1.

![Core of integrator 1](integrator1_core.png)
