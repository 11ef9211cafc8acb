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
