* ota2_dc: ota2 DC gain in the second integrator network

.param scan=0
.param tclk={scan > 0.5 ? 3.255u : 52.08u}
.param cf=74.6f
* The ramp moves the differential output by 0.39 V in 8 clocks with the typical Cf, so that the
* samples a clock still reach 0.33 V at wcs, where Cf is 10 % larger.
.param iramp={cf*0.195/(8*tclk)}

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
Xota inp inn outp outn cmc vbp vbpc vbnc vbn vdd 0 ota2
Xcmfb outp outn cmc vcm vbn phr phrb phs phsb vdd 0 sc_cmfb
Vprobe sump inp 0

* integrator network in phase 1
XCFP sump outn cap_cmim w=7u l=7u
XCFN sumn outp cap_cmim w=7u l=7u
XCAP sump 0 cap_cmim w=7u l=42.3u
XCAN sumn 0 cap_cmim w=7u l=42.3u
XCLP outp 0 cap_cmim w=7u l=21.1u
XCLN outn 0 cap_cmim w=7u l=21.1u
XWSP sump 0 cparasitic c=50f
XWSN sumn 0 cparasitic c=50f
XWOP outp 0 cparasitic c=50f
XWON outn 0 cparasitic c=50f
Vlink sumn inn 0

* reset for the first 8 clocks, held off while the servo sets .op
Vrst rst_pwl 0 pwl(0 {vdd} {8*tclk} {vdd} {8*tclk+2n} 0)
Vrstoff rst rst_pwl 0
Srsp sump vcmi rst 0 reset
Srsn sumn vcmi rst 0 reset
Srop outp vcm rst 0 reset
Sron outn vcm rst 0 reset
.model reset sw vt={vdd/2} vh=0 ron=1k roff=1e16

* ramp of the differential output through 0, -0.39, +0.39 and -0.19 V
Iramp 0 sump pwl(0 0 {16*tclk} 0 {16*tclk+1n} {-iramp} {24*tclk} {-iramp} {24*tclk+1n} {iramp}
+ {40*tclk} {iramp} {40*tclk+1n} {-iramp} {52*tclk} {-iramp} {52*tclk+1n} 0)
Iramn sumn 0 pwl(0 0 {16*tclk} 0 {16*tclk+1n} {-iramp} {24*tclk} {-iramp} {24*tclk+1n} {iramp}
+ {40*tclk} {iramp} {40*tclk+1n} {-iramp} {52*tclk} {-iramp} {52*tclk+1n} 0)

.include servo.sp
Vtclk tclk 0 {tclk}

.control
set num_threads=1

* converged state from the servo
alter vrstoff dc=-1.2
op
let cmc_now = v(cmc)
let tclk_now = v(tclk)
set cmc_op = $&cmc_now
set tclk = $&tclk_now

* clocked transient with the servo open
* Resistors switched by alter open the servo. Left closed, the inductors would keep feeding
* the gate leakage that they carried at .op.
alter rservop = 1e16
alter rservon = 1e16
alter rservoc = 1e16
alter vrstoff dc=0
let tstop = 52*$tclk
let tstep = $tclk/16
let tmax = $tclk/20
save outp outn sump sumn cmc
tran $&tstep $&tstop 0 $&tmax
linearize v(outp) v(outn) v(sump) v(sumn) v(cmc)

* one sample a clock, late in phase 1
let nsamp = 52
let vod = vector(nsamp)
let vid = vector(nsamp)
let k = 0
while k < nsamp
  let i = 16*k + 7
  let vod[k] = v(outp)[i] - v(outn)[i]
  let vid[k] = v(sump)[i] - v(sumn)[i]
  let k = k + 1
end
let i = 16*15 + 7
let vocm_start_mv = ((v(outp)[i] + v(outn)[i])/2 - 0.6)*1000
let cmc_diff_mv = (v(cmc)[i] - $cmc_op)*1000
echo "vocm_start_mv = $&vocm_start_mv"
echo "cmc_diff_mv = $&cmc_diff_mv"

* Least incremental gain over two-clock windows inside each ramp (k and k + 2 on the same slope),
* of those that reach into +-0.3 V of output; the gain counts only when these windows span
* both -0.3 V and +0.3 V.
let vod_min_v = vecmin(vod[16,51])
let vod_max_v = vecmax(vod[16,51])
echo "vod_min_v = $&vod_min_v"
echo "vod_max_v = $&vod_max_v"
let gmin = 1e9
let reach_low = 0
let reach_high = 0
foreach k 16 17 18 19 20 21 24 25 26 27 28 29 30 31 32 33 34 35 36 37 40 41 42 43 44 45 46 47 48 49
  let low = min(vod[$k], vod[$k+2])
  let high = max(vod[$k], vod[$k+2])
  if low < 0.3 & high > -0.3
    let g = (vod[$k+2]-vod[$k])/(vid[$k+2]-vid[$k])
    if g < gmin
      let gmin = g
    end
    if low <= -0.3
      let reach_low = 1
    end
    if high >= 0.3
      let reach_high = 1
    end
  end
end

* the ramp crosses zero once going up and once coming down
let crossings = 0
let k = 24
while k < 51
  if vod[k]*vod[k+1] < 0
    let crossings = crossings + 1
  end
  let k = k + 1
end

if abs(vocm_start_mv) < 20 & abs(cmc_diff_mv) < 3 & crossings = 2 & gmin > 0 & reach_low & reach_high
  let gain_db = 20*log10(gmin)
  echo "gain_db = $&gain_db"
else
  echo "no figures: the clocked state is not converged, or the ramp does not span +-0.3 V"
end
.endc
.end
