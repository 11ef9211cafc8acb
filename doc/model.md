# Real-number model

The model in model/ is the loop of the circuit, one block a module, clocked by the bench's phases and
with the circuit's own DWA logic (rtl/dwa.sv) rotating the DAC. It runs in Icarus for the loop
bench's short comparison and in Verilator for the long noise and linearity runs, where it is about
17 times faster (200,000 clocks in 0.7 s against 12 s). Both build the same sources.

| Module | Equation | Non-ideal parts |
|---|---|---|
| integrator1 | V1 += a1 (U - D), DAC array in phase 1, input array in phase 2 | OTA1's DC gain A(V1) from its measured curve, the summing-node parasitic, slewing then linear settling in each phase |
| integrator2 | V2 += a2 (2 V1[n] - V1[n-1]) in phase 1 | OTA2's DC gain, linear settling |
| flash | Y = g (U + 2 V2) / 3 against seven tap pairs at LATCH | trip points from the flash bench, random offsets at the comparator inputs |
| dac | D = VREF/7 × Σ ±(1 + e_k) | unit capacitor errors e_k |
| modulator | the loop around rtl/dwa.sv | |
| bench | phases, input, noise sequence, code record | |

## Charge transfer with finite gain

In each phase one array of Cs = 7 Cu a side moves onto Cf1 = 56 Cu. With the summing node at
-V1/A rather than at ground, charge conservation gives

    V1' = V1 (1 + (1 + cp)/A) / (1 + (1 + cp + cs)/A) + a1 x / (1 + (1 + cp + cs)/A)

with cs = Cs/Cf1 = 1/8, cp the summing-node parasitic over Cf1 and x the array's bottom-plate step
(U in phase 2, -D in phase 1). A is OTA1's incremental gain at the present output, interpolated from
the gain curve of its block run, so a gain that falls at the ends of the swing bends the transfer
curve. OTA1 then slews at its measured rate until the step left is SR·τ and settles with its measured
closed-loop time constant τ for the rest of the phase. What is left at the end of the phase stays in
V1 as an error.

Integrator 2 has its sampling capacitors (6 Cu) on Cf2 = Cu, so its feedback factor and leak follow
from OTA2's gain the same way. OTA2's gain (60 dB) and time constant (250 ns) are design values, the
ota2_gain row's figure and the ota2_time_constant row's limit, since V2 reaches only the quantizer and
its errors are shaped by integrator 1.

## Parameters

The model bench and the loop bench each call junrot.parameters.block_parameters, which simulates the
blocks in the run's own folder through the corner's header and netlist. Nothing is shared between
benches.

| Parameter | Block run | CPU at tt |
|---|---|---|
| OTA1 gain curve A(V1) | OTA1 in the first integrator's network with its CMFB clocked, the slow ramp of ota1_dc, one point a clock, at the bias that SCAN selects | 2 to 4 s |
| OTA1 noise density | .noise of the same network at the precision bias, 0.01 Hz to 10 MHz, 10 points a decade | 0.5 s |
| a1, τ and slew rate of integrator 1 | the settle bench's circuit (integrator 1 with its switches, integrator 2 and the adder), its fourth full DAC step at the run's speed and again with phases eight times longer | 15 to 22 s |
| trip points | the flash bench's circuit at the run's speed, a one-step bracket around each design trip point and two bisections (±21.4 mV of U) | 16 to 25 s |
| unit mismatch | the kit's statistical model of cap_cmim (1 % over the square root of the area in µm², 0.143 % for a unit) | none |

a1 is the settled step over the 0.6 V step of D (0.1437 V at tt, so a1 = 0.2395 rather than 1/4,
because the drawn feedback capacitors carry their wiring). The slew rate is the steepest slope of
the slow run between 10 % and 90 % of its step, and τ a straight-line fit to the log of its error
from 10 % down to 0.1 %; the slow run completes its step even where the fast phase would end before
V1 comes near it.

The INL and noise runs use one fixed draw (seed 7) of the seven unit errors, each the mean of a P
and an N unit drawn from the kit's sigma, and of the comparator offsets at 10 mV sigma, the
comparator_offset row's limit. The agreement runs of the loop bench use none, as the transistor loop
has none.

## Noise

ngspice's devices are silent in transient and it has no periodic noise analysis, so the noise row is
an estimate. The bench adds one input-referred value a clock to U, from a seeded sequence of two
parts:

- kT/C. Each side takes kT·Cs of charge noise on each array in each phase, 8 kT·Cs differentially
  against a signal charge of 2 Cs·U, so the input sees 2 kT/Cs a clock (126 µV at 27 °C), white to
  fs/2.
- OTA1. Its input-referred density from .noise, below fs/2 as it is, and its white floor folded
  from the closed-loop noise bandwidth 1/(4τ) down to fs/2.

The sequence is white Gaussian noise (numpy, fixed seed) shaped in frequency to that density. The
record is 1,537,024 clocks (80 s) at precision, long enough for eight bins below 0.1 Hz, and the
in-band figure is the output's Blackman-Harris periodogram summed from 0.1 to 18.75 Hz.

## Linearity

The INL bench steps the input over 33 levels from -0.56 V to 0.56 V (93 % of full scale, where V2
stays inside OTA2's swing of ±0.3 V), runs 31 sinc3 outputs at each, drops the first four and
averages the rest. The worst residual from the best-fit line is the inl figure. The noise sequences
are off in these runs, so the figure is the static transfer curve.

## What the model leaves out

The model carries no signal-dependent charge injection of the switches, no distortion of the
bootstrapped input switches, no voltage coefficient of cap_cmim, no settling of the references
through their 100 Ω and no comparator kickback into the adder. Its INL is therefore the loop's own
(finite gain, settling, mismatch and rotation), and the agreement rows compare its mean code with
the transistors', which carry all of these.

## Agreement with the transistors

In the CI run of 4ea9569 the model's mean code lay within 0.37 mV of the transistor loop's at every
mean_code point (-0.37 to +0.25 mV) and 0.04 mV at 0 V, against the rows' 1 mV. The transistor mean
code itself moves by 0.04 to 0.08 mV between the loop's settings and tight ones (`make reference`,
doc/simulation.md), so the comparison is not limited by the simulator's accuracy.
