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

From `signoff run signoff/junrot.toml` on commit 2b9c235. 'On the schematic' marks a figure from transistor netlists without layout; rows judged on the model have no figure until the model exists.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Triangular-weighted mean code over 128 clocks after 32, minus the differential input, at -0.45 V and +0.45 V, both speeds (transistors) | at least -4, at most 4 | 0.4945 | mV | fast_hot scan=0 vdiff=0.45 | met on the schematic |
| Mean-code error at 0 V, both speeds (transistors) | at least -4, at most 4 | 0.16484 | mV | tt scan=1 vdiff=0 | met on the schematic |
| Model mean code minus transistor mean code, at the mean_code points (model against transistors) | at least -1, at most 1 |  | mV |  | not measured |
| Model mean code minus transistor mean code at 0 V (model against transistors) | at least -1, at most 1 |  | mV |  | not measured |
| First-OTA input offset, mean plus and minus 3 sigma of 30 mismatch samples, before any correction (transistors) | at least -8, at most 8 | 2.6217 | mV | tt, 3sigma of 30 samples | met on the schematic |
| First-OTA DC gain, least value over +-0.2 V differential output, both bias levels (transistors) | at least 55 | 60.796 | dB | fast_hot scan=1 | met on the schematic |
| First-integrator error at the end of integration, as a share of a full DAC step, scan speed (extracted transistors) | at most 0.05 | 0.01051 | % | tt scan=1 | met on the schematic |
| Input-referred noise from 0.1 to 18.75 Hz, flicker included, precision speed (model; an estimate from .noise plus kT/C) | at most 30 |  | uVrms |  | not measured |
| Input-referred noise, stretch goal (model) | at most 15 |  | uVrms |  | not measured (stretch) |
| DC INL over 33 input levels after a best-fit line, rotation active, both speeds (model) | at most 150 |  | uV |  | not measured |
| Precision-speed power from every supply and reference, ladder included (transistors) | at most 12 | 3.0368 | uW | tt scan=0 vdiff=0 | met on the schematic |
| Scan-speed power, stretch goal (transistors) | at most 30 | 10.927 | uW | tt scan=1 vdiff=0 | met on the schematic (stretch) |
| First integrator, differential loop phase margin in the integration phase (transistors) | at least 60 | 74.147 | deg | fast_hot scan=1 | met on the schematic |
| First integrator, common-mode loop phase margin (transistors) | at least 45 | 84.033 | deg | slow_cold scan=1 | met on the schematic |
| Second integrator, differential loop phase margin in the integration phase (transistors) | at least 60 | 87.143 | deg | fast_hot scan=1 | met on the schematic |
| Second integrator, common-mode loop phase margin (transistors) | at least 45 | 76.49 | deg | slow_cold scan=1 | met on the schematic |
| Clocks after the supply ramp until both integrators' output common modes stay within 10 mV of VCM (transistors) | at most 16 | 4 | clocks | tt scan=0 | met on the schematic |
| DWA logic, failed checks of its self-checking bench around the reference model | at most 0 |  | checks |  | not measured |
| DWA logic, outputs still unknown after reset in Icarus | at most 0 |  | bits |  | not measured |
| DWA logic after the stock OpenROAD flow, worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  | not measured |
| DWA logic after the stock OpenROAD flow, worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  | not measured |
| DWA logic after the stock OpenROAD flow, routing violations | at most 0 |  | violations |  | not measured |

<!-- end of results -->

Every transistor run of that signoff run gave its figure. The commits after it change only this
file and how junrot.settle assembles its deck, into the same text. The twelve mean-code points lie
between -0.124 and +0.495 mV and the output common modes settle in 2 to 4 clocks at every corner and
both speeds.

## Use

| Command | What it does |
|---|---|
| `make` | runs the whole loop at transistor level at tt, precision speed, 0 V input, shows it a piece at a time and prints the mean-code error and the power |
| `make gds` | draws the core of integrator 1 into build/gds/integrator1_core.gds |
| `make reference` | runs the first twelve clocks at tt, both speeds, at the loop's settings and at tight ones, and compares the codes and the integrator outputs |
| `make test` | what CI runs: the unit tests, the RTL build and `signoff run signoff/junrot.toml` |

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice 45, Icarus Verilog and the IHP SG13G2 kit in `$PDK_ROOT`. The layout needs gdstk (`pip install gdstk`)
and KLayout, as a Python with its module named by `PYTHON_EXE` or else as the `klayout` command. The last line of `signoff run` gives the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason.

## How the loop is simulated

The loop bench (`junrot.loop` around benches/loop.sp) simulates every transistor of the modulator,
485 MOS, with the DWA register running as RTL in Icarus through ngspice's d_cosim. It runs the 163
clocks (2.5 of reset, 32 to settle, 128 measured) in pieces of eight clocks, each in a folder of its
own. The committed deck includes three small files from that folder: circuit.sp (models and cells),
piece.sp (the piece's times and the simulator settings) and state.ic (the node voltages that the
piece before it ended with), and the DWA is compiled to start from the pointer and selection that
the codes so far give. Every piece runs with the same settings, which the bench prints with each
piece's CPU time, time points, rejected points and Newton iterations a clock and the largest node
step across its seam.

| Setting | Precision | Scan |
|---|---|---|
| reltol, vntol, abstol | 1e-3, 10 uV, 10 pA | 1e-3, 10 uV, 10 pA |
| integration | gear, trtol 7 | trapezoidal, trtol 7 |
| maximum step | 1 us | 65 ns |
| matrix solver | Sparse 1.3 | Sparse 1.3 |
| breakpoints | every 0.2 ns through the first 1.6 ns of each rise of PH1, PH2 and LATCH | the same |

The breakpoints come from idle sources in the bench. They make ngspice resolve the comparators'
regeneration, which it otherwise stepped over at fast_hot, and they keep it from the long steps into
an edge after which it could not go on.

ngspice sometimes gives up on a time step at a phase edge, since the kit's OSDI models take their
next Newton guess from the iterate that failed. The rawfile then still holds every accepted point,
so the piece goes on from the last one with the same settings, as a new piece would (a split, which
the bench counts). Nothing is simulated twice. The start-up bench runs the same way, and the
settling bench runs its committed deck from two folders with a piece.sp each.

`make reference` shows what the settings cost in accuracy: the first twelve clocks at the loop's
settings against the same clocks at reltol 1e-4, gear, trtol 4 and at most 100 ns a step. In scan
at tt the ten codes agree, and V1 and V2 agree within 0.25 mV and 0.20 mV at the end of every
phase 1. In precision the first two codes agree, with V1 within 11 uV and V2 within 0.17 mV, and the third
differs in T4, whose input lay 33.5 mV below its ladder threshold in both runs. That decision is
taken against a threshold that the comparators' kickback has moved (flash thresholds compressed by
kickback, under design failures), and the two step controls resolve the kickback differently.
After it the two runs follow different codes (six of the ten differ).

| Loop run (schematic, this machine shared with other runs) | Precision, tt, 0.45 V | Precision, tt, 0 V (`make`) | Precision, fast_hot, 0.45 V | Precision, slow_cold, 0.45 V | Scan, tt, 0.45 V |
|---|---|---|---|---|---|
| CPU | 1124 s | 967 s | 1069 s | 1417 s | 900 s |
| time points, rejected points and Newton iterations a clock | 440, 62, 2124 | 434, 59, 1852 | 429, 57, 1701 | 466, 76, 2946 | 331, 32, 1676 |
| splits | 5 | 1 | 0 | 10 | 5 |
| mean-code error | +0.165 mV | -0.082 mV | +1.154 mV | +0.330 mV | +0.247 mV |

An eight-clock piece of the first cut took 15.5 s a clock on the machine while these runs were
made, against 9.45 s on a quiet machine. Scaled by that ratio, or by the first cut's 4.5 us per
MOS and Newton iteration, a run on a quiet machine comes to 550 to 600 s in scan and 590 to 1050 s
in precision, against a budget of 540 s. Each of the six edges of a clock still costs about twenty
time points and the breakpoints about forty more, the 1 us maximum step adds 52 points a clock in
precision, and a piece in which ngspice gives up on a step takes two to three times the Newton
iterations of the others before it stops.

## Layout of integrator 1

![Layout of integrator1_core](doc/integrator1_core.png)

The core of integrator 1 (OTA1, its CMFB and the input, DAC and feedback arrays) is drawn by
layout/integrator1_core.py, a gdstk script, and `make gds` writes build/gds/integrator1_core.gds in
a few seconds. The kit's PCells for the transistors and the MIM units come from layout/pcells.py,
which runs under the Python that carries KLayout's module (`PYTHON_EXE`, or `klayout -zz` where that
is not set) and writes each PCell variant to a GDS file of its own. The wells, taps, wiring and labels are drawn by the script itself.
The cell is 154.6 um wide and 217.0 um high (33,550 um2). The array sits on top, OTA1 below it and
the CMFB at the bottom. doc/integrator1_core.png is made from the GDS by layout/snapshot.py
(`klayout -zz -r layout/snapshot.py -rd gds=build/gds/integrator1_core.gds -rd png=doc/integrator1_core.png -rd width=700`).

### Unit array

The 140 units (7 input, 7 DAC and 56 feedback units in each half) lie in 11 rows of 13 places,
three of which hold dummies, inside a ring of dummy units. The pitch is 8.9 um by 10.1 um. In the
map below each place names the group (F feedback, I input, 0 to 6 the DAC unit) and the half (p or
n), and a dot is a dummy. The n half is the p half turned by 180 degrees about the centre, and the
p units of each group sum to zero in both coordinates, so the centroid of every group (each DAC
unit on its own excepted) is the centre of the array. A dummy has its top plate shorted to its
bottom plate and sits on VSS.

```
.  .  .  .  .  .  .  .  .  .  .  .  .  .  .
.  Fn Fn Fp Fn Fp Fn Fp Fn Fp .  Fp Fn Fn .
.  Fp Ip Fp Fn In Fn 0p Fn In Fn Fp Ip Fp .
.  Fp Fn 6p Fn Fp 3n Fp 4n Fp Fn 1p Fn Fp .
.  Fp 2n Fp Fn Fp Fn In Fn Fp Fn Fp 5n Fp .
.  Fp Fn Fp Ip Fp Fn Fp Fn Fp Ip Fp Fn Fp .
.  Fp Fn Fp Fn Fp Fn .  Fp Fn Fp Fn Fp Fn .
.  Fn Fp Fn In Fn Fp Fn Fp Fn In Fn Fp Fn .
.  Fn 5p Fn Fp Fn Fp Ip Fp Fn Fp Fn 2p Fn .
.  Fn Fp 1n Fp Fn 4p Fn 3p Fn Fp 6n Fp Fn .
.  Fn In Fn Fp Ip Fp 0n Fp Ip Fp Fn In Fn .
.  Fp Fp Fn .  Fn Fp Fn Fp Fn Fp Fn Fp Fp .
.  .  .  .  .  .  .  .  .  .  .  .  .  .  .
```

A unit's top plate leaves through a TopMetal1 strap to a Metal5 island below the unit (above it in
the n half) and drops to Metal4 and a Metal3 track. The bottom plate drops to its track under the
plate. Each row has 19 tracks at a pitch of 0.5 um: the p half's nets take the lower nine, VSS the
middle one and the n half's nets the upper nine, mirrored. The tracks end on Metal4 spines beside
the ring, the p half on the left and the n half on the right, and the array's ports are labelled on
the spines.

| Track (p half, from the bottom of the row) | Net |
|---|---|
| 0, 1 | SUMP, OUTP |
| 2 | VSS screen, where the row has input or DAC tracks |
| 3, 4 | INTOPP, DACTOPP |
| 5 | VSS screen |
| 6, 7, 8 | INBOTP, the row's DAC bottom plates |

The screens matter more than anything else in the array. A top plate's coupling to a bottom plate
moves charge just as a unit does, and a DAC top plate floats at the end of phase 2 and follows its
bottom plate when the references let go, so any coupling from it to the output shows up on V1. VSS
tracks, VSS spines in the banks and Metal5 strips of VSS between the columns keep the top plates of
the input and DAC arrays away from their bottom plates and from SUMP and OUTP. The extraction then
gives the input and DAC arrays an effective capacitance within 0.06 % of each other, counting every
coupling between their plates with the sign that the switching gives it.

### OTA1 and the CMFB

The devices stand in rows, each with its gate buses above and its source and drain buses below on
Metal2. Metal3 lanes at both sides of the rows join the buses of a net, the p half's nets on the left
and the n half's on the right. Where the two halves of a row are mirrored, a p net and its n twin
share one bus height, split in the middle, and interdigitated rows put each of their drain buses
between two buses of a quiet net, so that both halves see the same wiring.

| Row | Devices | Arrangement |
|---|---|---|
| input pair | M1 (A) and M2 (B), 8 units of 2 fingers of 5 um by 1.5 um | A B B A A B B A with a dummy gate at each end, in an n-well of its own tied to the tail |
| tail and sources | MT (T), MPS1 (A) and MPS2 (B), 18 single fingers of 1.5 um by 6 um | the 3 by 7 grid below, a dummy gate in each empty place |
| PMOS cascodes | MPC2 and MPC1, 3 fingers each | mirrored |
| NMOS cascodes | MNC2 and MNC1, 3 fingers each | mirrored |
| sinks | MS1 (A) and MS2 (B), 4 units of 3 fingers of 2.5 um by 4 um | A B B A, the right pair mirrored, with a dummy gate at each end |
| CMFB switches | 8 NMOS and 4 PMOS of minimum size | mirrored halves |
| CMFB capacitors | 2 sense and 4 refresh units | mirrored halves |

```
T T B T A T T
. A T . T B .
T T B T A T T
```

The dummies are gates over field oxide, not transistors, so they add nothing to the simulation.

### Checks and extraction

`signoff run signoff/integrator1.toml` judges the drawn core on its own: the kit's KLayout DRC deck
(antenna and density rules not run), LVS by Magic and netgen against netlist/integrator1_core.sp,
which carries no estimated wire loads any more, and the settling row on the extracted netlist at
tt, slow_cold and fast_hot. There the settle bench hands over the core alone, and junrot.settle
takes the blocks around it (integrator 1's switches and DAC units, integrator 2, the adder and the
flash) from their schematics as its load. The models configuration lists every block, with
integrator1_core on the same layout, so its loop, settle and start-up runs simulate the extraction
too.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 169 devices and 35 ports match |
| wiring capacitance (Magic, capacitance only) | 3095 fF |
| planted fault (one input unit typed as a feedback unit in the array map) | caught by LVS |

| Settling error, scan (limit 0.05 %) | tt | slow_cold | fast_hot |
|---|---|---|---|
| extracted core | 0.0156 % | 0.0155 % | 0.0203 % |
| schematic core, no wire loads | 0.0048 % | 0.0386 % | 0.0308 % |

Magic extracts every finger as a transistor of its own, so the extracted core holds 70 MOS where
the schematic has 23, and 201 MIM units, 55 of them dummies. The loop deck grows from 647 to 694
MOS and from 2549 to 2752 circuit equations. Most of the wiring capacitance is bottom plates and
screens to VSS. SUMP to OUTP is 234 fF, 5.6 % of Cf1, so a1 comes out about 4 % below 1/4 (the
settled DAC step of the settle bench falls from 149.8 to 143.7 mV at tt), and each output carries
about 725 fF of wiring.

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
