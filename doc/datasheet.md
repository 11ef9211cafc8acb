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

Each input drives the input array and also the adder's feed-forward capacitors with their bottom-plate
holds, which it charges in phase 1 and which are reset to VCM in phase 2, and the array's bottom
plates and the bootstrapped switches add capacitance of their own. Each clock an input pin recharges
the input array of its own side and of the other side by Cs·Vdiff each (Cs = 7 Cu = 522 fF), so the
array alone draws a mean current of 2·Cs·fs·Vdiff, a differential input resistance of 1/(2·Cs·fs).

The table gives 1/(2·Cs·fs), which counts the input array alone: its resistances are upper bounds and
its currents lower bounds. The real input resistance is lower, and each pin also draws a common-mode
current, which the table does not give. The figures are estimates from the capacitance, not simulated
ones.

| Speed | Input resistance (input array alone, upper bound) | Mean current at 0.6 V differential (lower bound) |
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
the bench holds it), the extracted core alone, the real-number model, or the logic. The inl row comes
from the model, which leaves out the distortion of the bootstrapped input switches and the voltage
coefficient of cap_cmim (Real-number model, section What the model leaves out), so its figure is the
loop's own linearity and not that of the input path.

<!-- tables: written by python3 -m junrot.datasheet from the signoff run; do not edit -->

From `signoff run` of both configurations on commit 4ea9569, a clean tree.

### Precision speed (19.2 kHz, OSR 256)

| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |
|---|---|---|---|---|---|---|
| mean_code | -4 to 4 | 0.2885 | 0.2885 | -0.2473 | mV | schematic, extracted core of integrator 1 |
| mean_code_zero | -4 to 4 | -0.04121 |  |  | mV | schematic, extracted core of integrator 1 |
| agreement | -1 to 1 | -0.2473 | -0.2885 | 0.1648 | mV | model against schematic, extracted core of integrator 1 |
| agreement_zero | -1 to 1 | 0.04121 |  |  | mV | model against schematic, extracted core of integrator 1 |
| ota1_gain | at least 55 | 62.02 | 64.02 | 61.02 | dB | schematic |
| noise | at most 30 | 15.32 | 13.38 | 16.7 | uVrms | model |
| noise_stretch (stretch) | at most 15 | 15.32 | 13.38 | 16.7 | uVrms | model |
| inl | at most 150 | 0.3026 | 0.5985 | 0.8591 | uV | model |
| power | at most 12 | 3.373 |  |  | uW | schematic, extracted core of integrator 1 |
| ota1_phase_margin | at least 60 | 82.84 | 82.52 | 82.53 | deg | schematic |
| ota1_cm_phase_margin | at least 45 | 87.82 | 87.45 | 88.03 | deg | schematic |
| ota2_phase_margin | at least 60 | 89.1 | 88.95 | 89.06 | deg | schematic |
| ota2_cm_phase_margin | at least 45 | 83.13 | 82.58 | 83.27 | deg | schematic |
| startup | at most 16 | 4 | 2 | 5 | clocks | schematic, extracted core of integrator 1 |
| loop_bubbles | at most 0 | 0 | 0 | 0 | codes | schematic, extracted core of integrator 1 |
| loop_v1_swing | at most 200 | 147.1 | 147.2 | 142.7 | mV | schematic, extracted core of integrator 1 |
| loop_v2_swing | at most 300 | 115.8 | 126.1 | 111.1 | mV | schematic, extracted core of integrator 1 |
| flash_thresholds | at most 25 | 3.13 | 7.29 | 13.5 | % | schematic |
| ota2_gain | at least 40 | 61.63 | 63.68 | 60.43 | dB | schematic |

### Scan speed (307.2 kHz, OSR 64)

| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |
|---|---|---|---|---|---|---|
| mean_code | -4 to 4 | 0.3709 | 0.2885 | 0.4121 | mV | schematic, extracted core of integrator 1 |
| mean_code_zero | -4 to 4 | 0.04121 |  |  | mV | schematic, extracted core of integrator 1 |
| agreement | -1 to 1 | -0.3297 | -0.2473 | -0.3709 | mV | model against schematic, extracted core of integrator 1 |
| agreement_zero | -1 to 1 | -0.04121 |  |  | mV | model against schematic, extracted core of integrator 1 |
| ota1_gain | at least 55 | 61.64 | 63.22 | 60.84 | dB | schematic |
| settling | at most 0.05 | 0.003662 | 0.00886 | 0.002419 | % | schematic, extracted core of integrator 1 |
| inl | at most 150 | 0.4009 | 1.288 | 0.6208 | uV | model |
| power_scan (stretch) | at most 30 | 11.18 |  |  | uW | schematic, extracted core of integrator 1 |
| ota1_phase_margin | at least 60 | 75.06 | 74.86 | 74.18 | deg | schematic |
| ota1_cm_phase_margin | at least 45 | 85.76 | 85.37 | 85.98 | deg | schematic |
| ota2_phase_margin | at least 60 | 87.35 | 87.2 | 87.14 | deg | schematic |
| ota2_cm_phase_margin | at least 45 | 78.65 | 77.98 | 78.87 | deg | schematic |
| startup | at most 16 | 4 | 5 | 4 | clocks | schematic, extracted core of integrator 1 |
| loop_bubbles | at most 0 | 0 | 0 | 0 | codes | schematic, extracted core of integrator 1 |
| loop_v1_swing | at most 200 | 145.1 | 147.9 | 145.5 | mV | schematic, extracted core of integrator 1 |
| loop_v2_swing | at most 300 | 117 | 145 | 116.9 | mV | schematic, extracted core of integrator 1 |
| flash_thresholds | at most 25 | 3.12 | 13.5 | 13.5 | % | schematic |
| comparator_offset | at most 10 | 7.775 |  |  | mV | schematic |
| ota2_gain | at least 40 | 61.31 | 61.59 | 60.4 | dB | schematic |
| ota2_time_constant | at most 250 | 177.8 | 153.2 | 186.4 | ns | schematic |
| settling (integrator1.toml) | at most 0.05 | 0.003662 | 0.00886 | 0.002419 | % | extracted core |

### Rows of neither speed

| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |
|---|---|---|---|---|---|---|
| ota1_offset | -8 to 8 | 3.293 |  |  | mV | schematic |
| dwa_bench | at most 0 | 0 |  |  | checks | logic |
| dwa_reset | at most 0 | 0 |  |  | bits | logic |
| dwa_setup_slack | at least 0 | 46.21 |  |  | ns | logic |
| dwa_hold_slack | at least 0 | 0.25 |  |  | ns | logic |
| dwa_route | at most 0 | 0 |  |  | violations | logic |
| dac_overlap | at most 1 | 0.0008432 | 5.967e-06 | 0.01733 | fC | schematic |
| bootstrap_stress | at most 1.6 | 1.174 | 1.134 | 1.277 | V | schematic |
| bootstrap_droop | at most 20 | 1.574 | 0.582 | 15.03 | mV | schematic |

### Area

| Part | Area | Source |
|---|---|---|
| core of integrator 1 | 33,553 um2 | drawn, signoff's figure |
| the rest | about 15,000 um2 | estimate from the devices, not drawn |
| modulator | about 0.049 mm2 | |

<!-- end of tables -->

The noise row is an estimate: ngspice has no periodic noise analysis, so the model adds OTA1's noise
from .noise and the kT/C noise of the sampling capacitors as seeded sequences (doc/model.md).

## Plots

The model's output spectrum at precision speed and tt, with 0.1 V in and the noise sequences applied;
the shaded band is the signal band.

![Model output spectrum](plots/spectrum.png)

The model's DC INL over 33 levels from -0.56 V to 0.56 V after a best-fit line, at every corner and
both speeds, with the DWA rotating and one fixed draw of unit mismatch and comparator offsets. The
model leaves out the input switches' distortion and the capacitors' voltage coefficient, so the curve
is the loop's own linearity and not that of the input path.

![Model INL](plots/inl.png)

The transistor loop's mean-code error at each corner, both speeds.

![Mean-code error](plots/mean_code.png)

The drawn core of integrator 1.

![Core of integrator 1](integrator1_core.png)
