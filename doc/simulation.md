# How the loop is simulated

The loop bench (`junrot.loop` around benches/loop.sp) simulates every transistor of the modulator,
497 MOS (with the drawn core of integrator 1 extracted), with the DWA register running as RTL in Icarus through ngspice's d_cosim. It runs the 163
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
settling bench runs its committed deck from two folders with a piece.sp each. The settling bench
leaves out the flash, which V1 does not see, and loads Y with the comparators' input capacitance.

`make reference` shows what the settings cost in accuracy: the whole run of 163 clocks at the loop's
settings against the same run at reltol 1e-4, gear, trtol 4 and at most 100 ns a step, at tt and
+0.45 V. It was run on the loop bench's sources of a5f584f, both speeds side by side:

| | Precision | Scan |
|---|---|---|
| mean code, loop settings | 449.753 mV | 449.794 mV |
| mean code, tight settings | 449.670 mV | 449.753 mV |
| difference | 0.082 mV | 0.041 mV |
| first code that differs (of 161) | 58 | 12 |
| codes that differ | 51 | 92 |
| CPU a run, loop settings and tight | 921 and 2522 s | 678 and 1934 s |
| points a clock, loop settings and tight | 438 and 1263 | 339 and 804 |

The mean code is what the rows judge, and it moves by less than a tenth of a millivolt, against the
agreement rows' 1 mV and the mean_code rows' 4 mV. The codes themselves part after a few tens of
clocks: once one decision falls the other way (the comparator input lay 9.6 and 10.4 mV from its
threshold in the tight run where they first differ), the two runs follow different but equally
valid sequences, so the integrator outputs differ by up to 42 mV on V1 and 160 mV on V2 afterwards.
Over the first twelve clocks the run of fe3b7fe found no code changed, V1 within 0.024 mV
(precision) and 0.063 mV (scan) and V2 within 0.32 and 1.31 mV.

A trial outside CI with one mark per rise (corners every 0.5 ns) took 284 points a clock in scan
with no code changed over the same twelve clocks, but in precision ngspice gave up once within
twelve clocks at tt and the failed step cost 2000 iterations a clock in that piece; it is not in
the deck.

## What a run costs

The MOS count by block, as every loop run prints it, against the budget of the plan:

| Block | First cut | Now | Budget |
|---|---|---|---|
| integrator 1 (OTA1, CMFB, switches, four bootstrapped switches) | 77 | 81 | 80 |
| DAC (seven units; the shared generator is in the clock block) | 196 | 84 | 84 |
| flash (seven comparators, tap gates) | 161 | 175 | 175 |
| integrator 2 | 65 | 65 | 65 |
| clocks | 36 | 36 | 36 |
| adder | 28 | 20 | 28 |
| bias | 20 | 22 | 20 |
| DWA pins | 64 | 14 | 14 |
| total | 647 | 497 | 500 |

One clock of the loop, against the profile of the first cut (one eight-clock piece at tt, 0.45 V,
on a quiet machine). The present figures are the means over whole runs of the CI run of 46c8376, on
the extracted core, eight runs at a time on the eight cores of this machine:

| | First cut, precision | First cut, scan | Now, precision | Now, scan |
|---|---|---|---|---|
| CPU a clock | 10.7 s | 9.45 s | 5.7 to 6.7 s | 4.6 to 5.3 s |
| accepted and rejected points a clock | 894 and 114 | 435 and 130 | 412 to 446 and 52 to 68 | 333 to 346 and 30 to 38 |
| Newton iterations a clock | 3662 | 2875 | 1605 to 2064 | 1287 to 1593 |
| whole run of 163 clocks | 2680 to 4010 s | 1760 to 2320 s | 935 to 1087 s | 749 to 867 s |
| reruns or splits a run | up to 16 reruns | | 0 to 6 splits | 0 to 3 splits |

The budget of 540 s a run is still missed, by 39 to 61 % in scan and by 73 to 101 % in precision.
Each of the six edges of a clock costs about forty points, most of them within a few nanoseconds of
the edge where every switch, gate and comparator moves at once, and the breakpoints through the
rises of PH1, PH2 and LATCH add about forty more; in precision the 1 us maximum step adds 52. Device
load stays at 87 to 89 % of the CPU and grows with the MOS count, so what is left to take is either
more devices out of the loop (the comparators' set-reset latches and buffers are 84 MOS) or fewer
points at the edges.

## CI account

The CI run of 46c8376 took 2186 s of wall time on eight cores and 16,624 s of CPU in all. The
fourteen loop runs took 12,840 s of it, the start-up runs 722 s, the settling runs of both
configurations about 760 s, the flash bench 718 s and the comparator's 30 mismatch samples 997 s;
the OTA and block benches, the layout checks and the planted faults take the rest. On a machine of
two cores the same run would need about 139 minutes against CI's 120, so the account of 10,000
CPU-seconds is missed by two thirds, and the loop runs alone exceed it.

The CI run of f54723b took 2323 s of wall time on eight cores and 18,336 s of CPU in all, with the
loop runs at 1018 to 1190 s in precision and 849 to 958 s in scan (0 to 1 split a run). Against the
account of 10,000 CPU-seconds that is 83 % over, about 153 minutes on two cores. Its loop
runs took 331 to 446 points and 1270 to 1862 Newton iterations a clock, near those of the run of
46c8376; the CPU a point rises with the load on the machine (a scan piece of eight clocks took 27 s alone and 30 to
55 s with seven other runs beside it).

The CI run of 4ea9569, the first with the real-number model, the DWA logic's bench and flow and
their faults, took 2474 s of wall time on eight cores and 18,315 s of CPU in all. Its fourteen loop
runs took 744 to 1111 s each of ngspice CPU (12,903 s together), and the model's block runs and
model in each of them a further 37 to 71 s. The six model bench runs took 48 to 66 s each, about
four fifths of it in the block runs (the flash search and the settling step take most), and the DWA
flow 188 s. Against the account of 10,000 CPU-seconds that is 83 % over, about 153 minutes on
two cores, and the loop runs alone still exceed it. An earlier CI run of a5f584f, with the first
form of the bias fault, took 2758 s of wall time while two reference runs shared the machine.

The CI run of 1a0d907 took 1765 s of wall time on eight cores and 13,035 s of CPU in all. Its
fourteen loop runs took 548 to 744 s each of ngspice CPU (8,998 s together; 548 to 594 s in scan,
681 to 744 s in precision), and the model's block runs and model in each of them a further 29 to
37 s. Against the account of 10,000 CPU-seconds that is 30 % over, and every loop run is over its
540 s. The loop's netlists and benches are those of the run of 4ea9569, so the lower CPU comes from
the machine that ran it and its load, not from the circuit.
