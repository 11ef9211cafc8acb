* ota1_network: ota1 with its bias and SC CMFB in the first integrator's phase-1 network, ramp and servo

.param scan=0
.param tclk={scan > 0.5 ? 3.255u : 52.08u}
.param cf=4.179p
* The ramp moves the differential output by 0.265 V in 8 clocks with the typical Cf, so that the
* samples a clock still reach 0.22 V at wcs, where Cf is 10 % larger.
.param iramp={cf*0.1325/(8*tclk)}

* supply, references, bias current
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 100
Vcmi vcmi_src 0 0.3
Rcmi vcmi_src vcmi 100
Ibias vdd ibias 250n
Vscan scan_src 0 {scan*vdd}
Rscan scan_src scan 100
Vscanb scanb_src 0 {(1-scan)*vdd}
Rscanb scanb_src scanb 100

* clocks, refresh on PH1 and share on PH2
Vphr phr_src 0 pulse({vdd} 0 {tclk/2-tclk/32} 2n 2n {tclk/2+tclk/32-2n} {tclk})
Vphrb phrb_src 0 pulse(0 {vdd} {tclk/2-tclk/32} 2n 2n {tclk/2+tclk/32-2n} {tclk})
Vphs phs_src 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-tclk/32-2n} {tclk})
Vphsb phsb_src 0 pulse({vdd} 0 {tclk/2} 2n 2n {tclk/2-tclk/32-2n} {tclk})
Rphr phr_src phr 100
Rphrb phrb_src phrb 100
Rphs phs_src phs 100
Rphsb phsb_src phsb 100

* blocks
Xbias ibias scan scanb vbp vbpc vbnc vbn vdd 0 bias
Xota inp inn outp outn cmc vbp vbpc vbnc vbn vdd 0 ota1
Xcmfb outp outn cmc vcm vbn phr phrb phs phsb vdd 0 sc_cmfb
Vprobe sump inp 0 ac 1

* integrator network in phase 1
XCFP sump outn cap_cmim w=52.73u l=52.73u
XCFN sumn outp cap_cmim w=52.73u l=52.73u
XCAP sump 0 cap_cmim w=7u l=49.3u
XCAN sumn 0 cap_cmim w=7u l=49.3u
XCLP outp 0 cap_cmim w=7u l=42.3u
XCLN outn 0 cap_cmim w=7u l=42.3u
XWSP sump 0 cparasitic c=50f
XWSN sumn 0 cparasitic c=50f
XWOP outp 0 cparasitic c=50f
XWON outn 0 cparasitic c=50f
Vlink sumn inn 0

* reset for the first 8 clocks, held off while the servo sets .op for .noise
Vrst rst_pwl 0 pwl(0 {vdd} {8*tclk} {vdd} {8*tclk+2n} 0)
Vrstoff rst rst_pwl 0
Srsp sump vcmi rst 0 reset
Srsn sumn vcmi rst 0 reset
Srop outp vcm rst 0 reset
Sron outn vcm rst 0 reset
.model reset sw vt={vdd/2} vh=0 ron=1k roff=1e16

* ramp of the differential output through 0, -0.265, +0.265 and -0.13 V
Iramp 0 sump pwl(0 0 {16*tclk} 0 {16*tclk+1n} {-iramp} {24*tclk} {-iramp} {24*tclk+1n} {iramp}
+ {40*tclk} {iramp} {40*tclk+1n} {-iramp} {52*tclk} {-iramp} {52*tclk+1n} 0)
Iramn sumn 0 pwl(0 0 {16*tclk} 0 {16*tclk+1n} {-iramp} {24*tclk} {-iramp} {24*tclk+1n} {iramp}
+ {40*tclk} {iramp} {40*tclk+1n} {-iramp} {52*tclk} {-iramp} {52*tclk+1n} 0)

.include servo.sp
* the summing nodes grounded for AC, so that .noise reads the OTA's own input voltage noise rather
* than the pair's gate-current noise integrated on Cf
Racp sump sump_ac 1
Racn sumn sumn_ac 1
Cacp sump_ac 0 1
Cacn sumn_ac 0 1
Vtclk tclk 0 {tclk}
Vscanv scanv 0 {scan}
