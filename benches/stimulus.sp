* junrot bench stimulus: supply ramp, references, input, phases and reset
* needs tclk, tramp, tstart, trelease, vdd, scan, vdiff and resume
*
* resume = 0: the supplies ramp from 0 at t = 0.
* resume = 1: a run that continues a loop run from its saved state, so every supply and reference
* is at its final value from t = 0.
* The phases of an even clock start at tstart, which may lie before t = 0, and RSTN rises at
* trelease, or is high from the start when that lies before it.
* Source nodes end in _s: ngspice folds case, so ph1 and PH1 would be one node and short the
* series resistor.

.param edge = 2n

* supply, references and bias current ramp together; the supply ramp has corners every eighth
* because ngspice takes too long steps through it otherwise and stops with 'timestep too small'
Vdd vdd 0 pwl(0 {resume * vdd} {tramp * 1 / 8} {vdd * (resume + (1 - resume) * 1 / 8)} {tramp * 2 / 8} {vdd * (resume + (1 - resume) * 2 / 8)} {tramp * 3 / 8} {vdd * (resume + (1 - resume) * 3 / 8)} {tramp * 4 / 8} {vdd * (resume + (1 - resume) * 4 / 8)} {tramp * 5 / 8} {vdd * (resume + (1 - resume) * 5 / 8)} {tramp * 6 / 8} {vdd * (resume + (1 - resume) * 6 / 8)} {tramp * 7 / 8} {vdd * (resume + (1 - resume) * 7 / 8)} {tramp * 8 / 8} {vdd * 8 / 8})
Vrefp refp 0 pwl(0 {resume * 0.9} {tramp} 0.9)
Vrefn refn 0 pwl(0 {resume * 0.3} {tramp} 0.3)
Vcm cm 0 pwl(0 {resume * 0.6} {tramp} 0.6)
Vcmi cmi 0 pwl(0 {resume * 0.3} {tramp} 0.3)
Rrefp refp VREFP 100
Rrefn refn VREFN 100
Rcm cm VCM 100
Rcmi cmi VCMI 100
Vddib vddib 0 pwl(0 {resume * vdd} {tramp} {vdd})
Ibias vddib IBIAS pwl(0 {resume * 250n} {tramp} 250n)

* input through 1 kOhm each side
Vinp inp_s 0 pwl(0 {resume * (0.6 + vdiff / 2)} {tramp} {0.6 + vdiff / 2})
Vinn inn_s 0 pwl(0 {resume * (0.6 - vdiff / 2)} {tramp} {0.6 - vdiff / 2})
Rinp inp_s INP 1k
Rinn inn_s INN 1k

* phases, 2 ns edges through 100 Ohm
Vph1 ph1_s 0 pulse(0 {vdd} {tstart} {edge} {edge} {tclk * (1 / 2 - 1 / 32) - edge} {tclk})
Vph2 ph2_s 0 pulse(0 {vdd} {tstart + tclk / 2} {edge} {edge} {tclk * (1 / 2 - 1 / 32) - edge} {tclk})
Vph3 ph3_s 0 pulse(0 {vdd} {tstart} {edge} {edge} {tclk * (1 / 2 - 1 / 32) - edge} {2 * tclk})
Vph4 ph4_s 0 pulse(0 {vdd} {tstart + tclk} {edge} {edge} {tclk * (1 / 2 - 1 / 32) - edge} {2 * tclk})
Vlatch latch_s 0 pulse(0 {vdd} {tstart + tclk * (1 / 2 - 1 / 32 + 1 / 256)} {edge} {edge}
+ {tclk * (1 / 2 + 1 / 32 - 1 / 16 - 1 / 256) - edge} {tclk})
Vrstn rstn_s 0 pwl(0 {trelease > 0 ? 0 : vdd} {max(trelease, 1p)} {trelease > 0 ? 0 : vdd}
+ {max(trelease, 1p) + edge} {vdd})
Vscan scan_s 0 pwl(0 {resume * scan * vdd} {tramp} {scan * vdd})
Rph1 ph1_s PH1 100
Rph2 ph2_s PH2 100
Rph3 ph3_s PH3 100
Rph4 ph4_s PH4 100
Rlatch latch_s LATCH 100
Rrstn rstn_s RSTN 100
Rscan scan_s SCAN 100

* Time marks: idle sources whose corners fall every 0.2 ns from 0.2 to 1.6 ns into each rise of
* PH1, PH2 and LATCH. Each corner is a breakpoint, so ngspice takes short steps through those edges.
* At trtol 7 and without them it stepped over the whole rise of LATCH at fast_hot in precision,
* where seven comparators then landed in the wrong state, and a Newton iteration that failed 0.6 ns
* into a rise of PH1 or LATCH with a long step left it no way on.
.param tlatch = {tstart + tclk * (1 / 2 - 1 / 32 + 1 / 256)}
Vmark1 mark1_s 0 pulse(0 1 {tstart + 0.2n} 0.2n 0.2n 0.2n {tclk})
Vmark2 mark2_s 0 pulse(0 1 {tstart + 1n} 0.2n 0.2n 0.2n {tclk})
Vmark3 mark3_s 0 pulse(0 1 {tlatch + 0.2n} 0.2n 0.2n 0.2n {tclk})
Vmark4 mark4_s 0 pulse(0 1 {tlatch + 1n} 0.2n 0.2n 0.2n {tclk})
Vmark5 mark5_s 0 pulse(0 1 {tstart + tclk / 2 + 0.2n} 0.2n 0.2n 0.2n {tclk})
Vmark6 mark6_s 0 pulse(0 1 {tstart + tclk / 2 + 1n} 0.2n 0.2n 0.2n {tclk})
Rmark1 mark1_s 0 1g
Rmark2 mark2_s 0 1g
Rmark3 mark3_s 0 1g
Rmark4 mark4_s 0 1g
Rmark5 mark5_s 0 1g
Rmark6 mark6_s 0 1g
