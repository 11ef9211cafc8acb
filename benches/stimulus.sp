* junrot bench stimulus: supply ramp, references, input, phases and reset
* needs tclk, tramp, tstart, trelease, vdd, scan and vdiff

.param edge = 2n

* supply, references and bias current ramp together; the supply ramp has corners every eighth
* because ngspice takes too long steps through it otherwise and stops with 'timestep too small'
Vdd vdd 0 pwl(0 0 {tramp * 1 / 8} {vdd * 1 / 8} {tramp * 2 / 8} {vdd * 2 / 8} {tramp * 3 / 8} {vdd * 3 / 8} {tramp * 4 / 8} {vdd * 4 / 8} {tramp * 5 / 8} {vdd * 5 / 8} {tramp * 6 / 8} {vdd * 6 / 8} {tramp * 7 / 8} {vdd * 7 / 8} {tramp * 8 / 8} {vdd * 8 / 8})
Vrefp refp 0 pwl(0 0 {tramp} 0.9)
Vrefn refn 0 pwl(0 0 {tramp} 0.3)
Vcm cm 0 pwl(0 0 {tramp} 0.6)
Vcmi cmi 0 pwl(0 0 {tramp} 0.3)
Rrefp refp VREFP 100
Rrefn refn VREFN 100
Rcm cm VCM 100
Rcmi cmi VCMI 100
Vddib vddib 0 pwl(0 0 {tramp} {vdd})
Ibias vddib IBIAS pwl(0 0 {tramp} 250n)

* input through 1 kOhm each side
Vinp inp 0 pwl(0 0 {tramp} {0.6 + vdiff / 2})
Vinn inn 0 pwl(0 0 {tramp} {0.6 - vdiff / 2})
Rinp inp INP 1k
Rinn inn INN 1k

* phases, 2 ns edges through 100 Ohm
Vph1 ph1 0 pulse(0 {vdd} {tstart} {edge} {edge} {tclk * (1 / 2 - 1 / 32) - edge} {tclk})
Vph1d ph1d 0 pulse(0 {vdd} {tstart} {edge} {edge} {tclk * (1 / 2 - 1 / 64) - edge} {tclk})
Vph2 ph2 0 pulse(0 {vdd} {tstart + tclk / 2} {edge} {edge} {tclk * (1 / 2 - 1 / 32) - edge} {tclk})
Vph2d ph2d 0 pulse(0 {vdd} {tstart + tclk / 2} {edge} {edge} {tclk * (1 / 2 - 1 / 64) - edge} {tclk})
Vph3 ph3 0 pulse(0 {vdd} {tstart} {edge} {edge} {tclk * (1 / 2 - 1 / 32) - edge} {2 * tclk})
Vph4 ph4 0 pulse(0 {vdd} {tstart + tclk} {edge} {edge} {tclk * (1 / 2 - 1 / 32) - edge} {2 * tclk})
Vlatch latch 0 pulse(0 {vdd} {tstart + tclk * (1 / 2 - 1 / 32 + 1 / 256)} {edge} {edge}
+ {tclk * (1 / 2 + 1 / 32 - 1 / 16 - 1 / 256) - edge} {tclk})
Vrstn rstn 0 pwl(0 0 {trelease} 0 {trelease + edge} {vdd})
Vscan scan 0 pwl(0 0 {tramp} {scan * vdd})
Rph1 ph1 PH1 100
Rph1d ph1d PH1D 100
Rph2 ph2 PH2 100
Rph2d ph2d PH2D 100
Rph3 ph3 PH3 100
Rph4 ph4 PH4 100
Rlatch latch LATCH 100
Rrstn rstn RSTN 100
Rscan scan SCAN 100
