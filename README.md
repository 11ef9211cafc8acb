# junrot

Junrot is a second-order delta-sigma modulator IP for the cell-voltage channel of a battery-monitor IC
on IHP SG13G2. It takes a differential input of up to +-0.6 V around 0.6 V against references of 0.3 V
and 0.9 V and returns a 3-bit thermometer code every clock, at 19.2 kHz with OSR 256 (precision) or
307.2 kHz with OSR 64 (scan). Its feedback DAC of seven unit capacitors is rotated by data-weighted
averaging, so unit mismatch is shaped out of the signal band. It runs from one 1.2 V supply.

```
 INP/INN -> bootstrapped sampling -> integrator 1 -> integrator 2 (2 - z^-1) -+
    |                                  ^                                       v
    +------------------------------------------------------------------> passive adder
                                       |                                       v
                      7-unit DAC <- DWA pointer <- T[6:0] <- 7 StrongARM + rhigh ladder
```

## Results

<!-- results: written by python3 -m junrot.readme from the signoff run; do not edit -->

From `signoff run` of both configurations on commit 4ea9569, a clean tree. A loop run of 163 clocks took 744 to 1111 s of CPU on one core in that run (14 runs), against a budget of 540 s; doc/simulation.md gives the account.

signoff/junrot.toml, kind models:

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| Triangular-weighted mean code over 128 clocks after 32, minus the differential input, at -0.45 V and +0.45 V, both speeds (transistors) | at least -4, at most 4 | 0.41209 | mV | fast_hot scan=1 vdiff=-0.45 | met on the schematic | schematic, extracted core of integrator 1 |
| Mean-code error at 0 V, both speeds (transistors) | at least -4, at most 4 | -0.041209 | mV | tt scan=0 vdiff=0 | met on the schematic | schematic, extracted core of integrator 1 |
| Model mean code minus transistor mean code, at the mean_code points (model against transistors) | at least -1, at most 1 | -0.37088 | mV | fast_hot scan=1 vdiff=-0.45 | met on the schematic | model against schematic, extracted core of integrator 1 |
| Model mean code minus transistor mean code at 0 V (model against transistors) | at least -1, at most 1 | 0.041209 | mV | tt scan=0 vdiff=0 | met on the schematic | model against schematic, extracted core of integrator 1 |
| First-OTA input offset, mean plus and minus 3 sigma of 30 mismatch samples, before any correction (transistors) | at least -8, at most 8 | 3.2932 | mV | tt, 3sigma of 30 samples | met on the schematic | schematic |
| First-OTA DC gain, least value over +-0.2 V differential output, both bias levels (transistors) | at least 55 | 60.839 | dB | fast_hot scan=1 | met on the schematic | schematic |
| First-integrator error at the end of integration, as a share of a full DAC step, scan speed (extracted transistors) | at most 0.05 | 0.00886 | % | slow_cold scan=1 | met on the schematic | schematic, extracted core of integrator 1 |
| Input-referred noise from 0.1 to 18.75 Hz, flicker included, precision speed (model; an estimate from .noise plus kT/C) | at most 30 | 16.704 | uVrms | fast_hot scan=0 | met on the schematic | model |
| Input-referred noise, stretch goal (model) | at most 15 | 16.704 | uVrms | fast_hot scan=0 | missed on the schematic (stretch) | model |
| DC INL over 33 input levels after a best-fit line, rotation active, both speeds (model) | at most 150 | 1.2878 | uV | slow_cold scan=1 | met on the schematic | model |
| Precision-speed power from every supply and reference, ladder included (transistors) | at most 12 | 3.3735 | uW | tt scan=0 vdiff=0 | met on the schematic | schematic, extracted core of integrator 1 |
| Scan-speed power, stretch goal (transistors) | at most 30 | 11.177 | uW | tt scan=1 vdiff=0 | met on the schematic (stretch) | schematic, extracted core of integrator 1 |
| First integrator, differential loop phase margin in the integration phase (transistors) | at least 60 | 74.181 | deg | fast_hot scan=1 | met on the schematic | schematic |
| First integrator, common-mode loop phase margin (transistors) | at least 45 | 85.373 | deg | slow_cold scan=1 | met on the schematic | schematic |
| Second integrator, differential loop phase margin in the integration phase (transistors) | at least 60 | 87.144 | deg | fast_hot scan=1 | met on the schematic | schematic |
| Second integrator, common-mode loop phase margin (transistors) | at least 45 | 77.98 | deg | slow_cold scan=1 | met on the schematic | schematic |
| Clocks after the supply ramp until both integrators' output common modes stay within 10 mV of VCM (transistors) | at most 16 | 5 | clocks | slow_cold scan=1 | met on the schematic | schematic, extracted core of integrator 1 |
| DWA logic, failed checks of its self-checking bench around the reference model | at most 0 | 0 | checks | tt | met | logic |
| DWA logic, outputs still unknown after reset in Icarus | at most 0 | 0 | bits | tt | met | logic |
| DWA logic after the stock OpenROAD flow, worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 46.207 | ns | tt | met | logic |
| DWA logic after the stock OpenROAD flow, worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.25 | ns | tt | met | logic |
| DWA logic after the stock OpenROAD flow, routing violations | at most 0 | 0 | violations | tt | met | logic |
| Codes that are no thermometer, at the mean_code points, over the 160 clocks after the release (transistors) | at most 0 | 0 | codes | tt scan=0 vdiff=-0.45 | met on the schematic | schematic, extracted core of integrator 1 |
| Largest differential V1 at the end of a phase after the release, at the mean_code points, against OTA1's swing (transistors) | at most 200 | 147.95 | mV | slow_cold scan=1 vdiff=0.45 | met on the schematic | schematic, extracted core of integrator 1 |
| Largest differential V2 at the end of a phase after the release, at the mean_code points, against OTA2's swing (transistors) | at most 300 | 145.04 | mV | slow_cold scan=1 vdiff=-0.45 | met on the schematic | schematic, extracted core of integrator 1 |
| DAC units on their phase generator, charge that passes through both switches of a plate at once in one clock, summed over six plates, selection changes included, scan speed (transistors) | at most 1 | 0.017329 | fC | fast_hot | met on the schematic | schematic |
| Flash trip points on U through the adder and the ladder, worst error as a share of the 171.4 mV step, both speeds (transistors) | at most 25 | 13.5 | % | slow_cold scan=1 | met on the schematic | schematic |
| Middle comparator of the flash, offset at its inputs, sigma of 30 mismatch samples, scan speed (transistors) | at most 10 | 7.7749 | mV | tt scan=1, sigma of 30 samples | met on the schematic | schematic |
| Second-OTA DC gain, least value over +-0.3 V differential output, both bias levels (transistors) | at least 40 | 60.399 | dB | fast_hot scan=1 | met on the schematic | schematic |
| Second integrator, closed-loop time constant in phase 1, scan speed (transistors) | at most 250 | 186.43 | ns | fast_hot scan=1 | met on the schematic | schematic |
| Bootstrapped sampling switch, peak gate-source or gate-drain voltage over a full-scale swap, against VGS_MAX and VGD_MAX (transistors) | at most 1.6 | 1.2775 | V | fast_hot | met on the schematic | schematic |
| Bootstrapped sampling switch, gate droop over a precision half period (transistors) | at most 20 | 15.029 | mV | fast_hot | met on the schematic | schematic |

signoff/integrator1.toml, kind analog:

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| First-integrator error at the end of integration, as a share of a full DAC step, scan speed (extracted transistors) | at most 0.05 | 0.00886 | % | slow_cold scan=1 | met | extracted core |

<!-- end of results -->

The table above is the one that the generator wrote from the last run recorded in build/; it names
that run's commit and the CPU of its loop runs. Only a last line SIGNOFF PASS from `signoff run` is a
sign-off. In that run both configurations ended SIGNOFF PASS: every row of the specification is
judged and met, and the stretch row of noise (15 uVrms) is missed at tt and fast_hot, which gates
nothing. signoff/pending holds only the project's own CPU budgets, which are still missed
(doc/simulation.md). The core of integrator 1 is signed off on its own in signoff/integrator1.toml,
and every loop, settling and start-up run uses its extraction. The datasheet (doc/datasheet.md)
gives every figure at each corner with its source.

## Use

The main job and the tests:

| Command | What it does |
|---|---|
| `make` | runs the whole loop at transistor level at tt, precision speed, 0 V input, shows it a piece at a time and ends with the mean-code error, the power and the model's mean code at the same point |
| `make test` | what CI runs: the unit tests, the RTL build, the layout and its extraction, and `signoff run` of both configurations in signoff/ |

Other targets:

| Command | What it does |
|---|---|
| `make gds` | draws the core of integrator 1 into build/gds/integrator1_core.gds |
| `make extract` | extracts it with Magic through `signoff extract` and merges each transistor's fingers into one device |
| `make reference` | runs the whole loop at tt, both speeds, +0.45 V, at the loop's settings and at tight ones, and compares the mean code, the codes and the integrator outputs |
| `make model` | runs the model bench at tt at both speeds: its block runs, the noise estimate and the INL |
| `make dwa-sim` | runs the DWA logic's self-checking bench and its reset test in Icarus |
| `make dwa-flow` | runs the stock OpenROAD flow on the DWA logic and prints its slack and routing violations |
| `make datasheet` | rewrites the tables and plots of doc/datasheet.md from the last signoff run in build/ |
| `make crossings` | runs every block's shortest bench at the crossings of the supply, temperature and passive ranges |
| `make loop-mismatch` | runs the loop at tt in scan at -0.45 V and +0.45 V with eight mismatch samples |

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice 45, Icarus Verilog, Verilator, KLayout, Magic, netgen, OpenROAD-flow-scripts in `$FLOW_HOME`
(with Yosys and OpenROAD) and the IHP SG13G2 kit in `$PDK_ROOT`, and gdstk and NumPy from the Python
package registry (matplotlib too for `make datasheet`). The last line of `signoff run` gives the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | the datasheet: pins, phases, conditions, every figure at each corner, area and plots |
| doc/model.md | the real-number model, its equations, parameters and noise estimate |
| doc/simulation.md | how the loop is simulated, its settings and its CPU cost |
| doc/layout.md | the drawn core of integrator 1, its array map and its checks |
| doc/crossings.rst | the block benches at the crossings and the loop with mismatch |
| doc/design_review.rst | the faults found in the plan and in the first cut, and what covers each |
| doc/failures.rst | design failures met on the way, with their causes and fixes |

## Ports

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) | the only supply |
| INP, INN | analog in | 0.6 V +- 0.3 V each | input, +-0.6 V differential full scale |
| VREFP, VREFN | reference | 0.9 V, 0.3 V | DAC bottom plates and ladder ends |
| VCM | reference | 0.6 V | output common mode of both integrators, adder reset |
| VCMI | reference | 0.3 V | top-plate level and input common mode of both OTAs |
| IBIAS | current in | 250 nA | sunk into the bias block from a source tied to VDD |
| PH1, PH2, PH3, PH4, LATCH | clock in | 0 / VDD | non-overlapping phases from the host |
| SCAN | logic in | 0 / VDD | 0 precision, 1 scan (integrator bias four times higher) |
| RSTN | logic in | 0 / VDD | low clears the DWA pointer and selection and ties both integrators to their rest levels |
| T[6:0] | logic out | 0 / VDD | comparator decisions, a thermometer code held from one decision to the next |

With T the clock period (52.08 us in precision, 3.255 us in scan), the phases are high over the
following parts of each clock. PH3 and PH4 are PH1 of even and odd clocks.

| Phase | High from | High until |
|---|---|---|
| PH1, PH3/PH4 | 0 | T/2 - T/32 |
| LATCH | T/2 - T/32 + T/256 | T - T/16 |
| PH2 | T/2 | T - T/32 |

The bottom-plate phases are made inside from PH1 and PH2 by a NOR latch, so the host supplies no
delayed phases. The input array's bottom plates change over just after PH1 and PH2 rise, one NOR
delay apart, and stay on their input while the top plates float between the phases. The DAC's
bottom plates take their phase-2 reference at the fall of LATCH, after the DWA has changed the
selection, and their phase-1 reference at the rise of PH1.

RSTN must be held low for two full clocks once the supply, references and IBIAS are up, and is released
in the third clock between the rise of LATCH and the rise of PH2 (the benches release it at
2.5 T - T/64). The first decision after the release is then taken with both integrators at rest, so the
first DAC step matches the input to within one level. The startup row of the results gives the
clocks from the end of the supply ramp, reset clocks included, until both integrators' output
common modes stay within 10 mV of VCM; the specification allows 16.
