# Layout of integrator 1

![Layout of integrator1_core](integrator1_core.png)

The core of integrator 1 (OTA1, its CMFB and the input, DAC and feedback arrays) is drawn by
layout/integrator1_core.py, a gdstk script, and `make gds` writes build/gds/integrator1_core.gds in
a few seconds. The kit's PCells for the transistors and the MIM units come from layout/pcells.py,
which runs under the Python that carries KLayout's module (`PYTHON_EXE`, or `klayout -zz` where that
is not set) and writes each PCell variant to a GDS file of its own. The wells, taps, wiring and labels are drawn by the script itself.
The cell is 154.6 um wide and 217.0 um high (33,550 um2). The array sits on top, OTA1 below it and
the CMFB at the bottom. doc/integrator1_core.png is made from the GDS by layout/snapshot.py
(`klayout -zz -r layout/snapshot.py -rd gds=build/gds/integrator1_core.gds -rd png=doc/integrator1_core.png -rd width=700`).

## Unit array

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

## OTA1 and the CMFB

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

## Checks and extraction

`signoff run signoff/integrator1.toml` judges the drawn core on its own: the kit's KLayout DRC deck
(antenna and density rules not run), LVS by Magic and netgen against netlist/integrator1_core.sp,
which carries no estimated wire loads any more, and the settling row on the extracted netlist at
tt, slow_cold and fast_hot. There the settle bench hands over the core alone, and junrot.settle
takes the blocks around it (integrator 1's switches and DAC units, integrator 2 and the adder) from
their schematics as its load. The models configuration lists every block, with integrator1_core on
the same layout, so its loop, settle and start-up runs simulate the extraction too.

Magic extracts every finger as a transistor of its own, 70 MOS where the schematic has 23, which
would cost every loop run about a tenth more CPU. `make extract` therefore runs `signoff extract`
for Magic's netlist and merges the fingers of each transistor back into one device with
junrot.fingers (widths, finger counts and junction areas and perimeters added, every capacitor
kept), and both configurations name that netlist as the core's `extracted`. signoff checks that it
matches the schematic and holds Magic's capacitance before any run simulates it.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 169 devices and 35 ports match |
| wiring capacitance (Magic, capacitance only) | 3095 fF |
| planted fault (one input unit typed as a feedback unit in the array map) | caught by LVS |

Most of the wiring capacitance is bottom plates and screens to VSS. SUMP to OUTP is 234 fF, 5.6 %
of Cf1, so a1 comes out about 4 % below 1/4 (the settled DAC step of the settle bench falls from
149.8 to 143.7 mV at tt), and each output carries about 725 fF of wiring. The 201 MIM units hold 55
dummies. The settling figures on the extracted core are in the results of the README.
