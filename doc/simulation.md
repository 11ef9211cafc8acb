# How the loop is simulated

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
