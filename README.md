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
<!-- end of results -->

## Use

| Command | What it does |
|---|---|
| `make` | runs the whole loop at transistor level at tt, precision speed, 0 V input, and prints the mean-code error and the power |
| `make test` | what CI runs: the unit tests, the RTL build and `signoff run signoff/junrot.toml` |

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice 45, Icarus Verilog and the IHP SG13G2 kit in `$PDK_ROOT`. The last line of `signoff run` gives the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason.

## How the loop is simulated

The loop bench (`junrot.loop` around benches/loop.sp) simulates every transistor of the modulator
with the DWA register running as RTL in Icarus through ngspice's d_cosim. It runs the 163 clocks
(2.5 of reset, 32 to settle, 128 measured) in pieces of eight clocks: each piece writes every node
voltage at its end, and the next starts from them as .ic lines and from the DWA's pointer and
selection. ngspice cannot recover once a Newton iteration of the kit's OSDI models has failed, and
about one clock in thirty hit such a failure; a piece that stops is run again with other maximum
steps and reltol, and the seams join without a step. The start-up bench runs the same way.

<!-- cpu: CPU_LINE -->

## Ports

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) | the only supply |
| INP, INN | analog in | 0.6 V +- 0.3 V each | input, +-0.6 V differential full scale |
| VREFP, VREFN | reference | 0.9 V, 0.3 V | DAC bottom plates and ladder ends |
| VCM | reference | 0.6 V | output common mode of both integrators, adder reset |
| VCMI | reference | 0.3 V | top-plate level and input common mode of both OTAs |
| IBIAS | current in | 250 nA | sunk into the bias block from a source tied to VDD |
| PH1, PH1D, PH2, PH2D, PH3, PH4, LATCH | clock in | 0 / VDD | non-overlapping phases from the host |
| SCAN | logic in | 0 / VDD | 0 precision, 1 scan (integrator bias four times higher) |
| RSTN | logic in | 0 / VDD | low clears the DWA pointer and selection and ties both integrators to their rest levels |
| T[6:0] | logic out | 0 / VDD | comparator decisions, a thermometer code held from one decision to the next |

With T the clock period (52.08 us in precision, 3.255 us in scan), the phases are high over the
following parts of each clock. PH3 and PH4 are PH1 of even and odd clocks.

| Phase | High from | High until |
|---|---|---|
| PH1, PH3/PH4 | 0 | T/2 - T/32 |
| PH1D | 0 | T/2 - T/64 |
| LATCH | T/2 - T/32 + T/256 | T - T/16 |
| PH2 | T/2 | T - T/32 |
| PH2D | T/2 | T - T/64 |

RSTN must be held low for two full clocks once the supply, references and IBIAS are up, and is released
in the third clock between the rise of LATCH and the rise of PH2 (the benches release it at
2.5 T - T/64). The first decision after the release is then taken with both integrators at rest, so the
first DAC step matches the input to within one level. The startup row of the results gives the
clocks from the end of the supply ramp, reset clocks included, until both integrators' output
common modes stay within 10 mV of VCM; the specification allows 16.
