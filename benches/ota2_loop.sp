* ota2_loop: differential and common-mode loop gain of the second integrator in phase 1

.param scan=0
.param tclk={scan > 0.5 ? 3.255u : 52.08u}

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
Xcmfb outp outn cmcf vcm vbn phr phrb phs phsb vdd 0 sc_cmfb

* loop breaks at both gates and at CMC
Vzp sump inp dc 0 ac 1
Vzn sumn inn dc 0 ac 1 180
Izp 0 inp dc 0 ac 0
Izn 0 inn dc 0 ac 0 180
Vzc cmcf cmc dc 0 ac 0
Izc 0 cmc dc 0 ac 0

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

* reset for the first 8 clocks, held off while the servo sets .op for .ac
Vrst rst_pwl 0 pwl(0 {vdd} {8*tclk} {vdd} {8*tclk+2n} 0)
Vrstoff rst rst_pwl 0
Srsp sump vcmi rst 0 reset
Srsn sumn vcmi rst 0 reset
Srop outp vcm rst 0 reset
Sron outn vcm rst 0 reset
.model reset sw vt={vdd/2} vh=0 ron=1k roff=1e16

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

* differential loop: voltage, then current injection, combined by the double-injection
* formula T = (Tv Ti - 1)/(Tv + Ti + 2), which stays exact with the gate loading the break
ac dec 20 10 1g
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=1
ac dec 20 10 1g
let tv = -ac1.sump/ac1.inp
let ti = -vzp#branch/(vzp#branch + 1)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
let k = 0
let found = 0
while k < length(tmag) - 1
  if found = 0 & tmag[k] >= 1 & tmag[k+1] < 1
    let share = (tmag[k] - 1)/(tmag[k] - tmag[k+1])
    let fu = real(frequency[k]) + share*real(frequency[k+1] - frequency[k])
    let phu = tph[k] + share*(tph[k+1] - tph[k])
    let found = 1
  end
  let k = k + 1
end
let pm = 180 + phu
let tau = 1e9/(2*pi*fu)
set pm_diff = $&pm
set tau_ns = $&tau

* common-mode loop, broken at CMC
alter izp acmag=0
alter izn acmag=0
alter vzc acmag=1
ac dec 20 10 1g
alter vzc acmag=0
alter izc acmag=1
ac dec 20 10 1g
let tv = -ac3.cmcf/ac3.cmc
let ti = -vzc#branch/(vzc#branch + 1)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
let k = 0
let found = 0
while k < length(tmag) - 1
  if found = 0 & tmag[k] >= 1 & tmag[k+1] < 1
    let share = (tmag[k] - 1)/(tmag[k] - tmag[k+1])
    let phuc = tph[k] + share*(tph[k+1] - tph[k])
    let found = 1
  end
  let k = k + 1
end
let pmc = 180 + phuc
set pm_cm = $&pmc

* clocked transient with the servo open, to check the starting point
* Resistors switched by alter open the servo, since ngspice treats an S switch as open
* in .ac and .noise. Left closed, the inductors would keep feeding the gate leakage that
* they carried at .op.
alter rservop = 1e16
alter rservon = 1e16
alter rservoc = 1e16
alter vrstoff dc=0
let tstop = 16*$tclk
let tstep = $tclk/16
let tmax = $tclk/20
save outp outn cmc
tran $&tstep $&tstop 0 $&tmax
linearize v(outp) v(outn) v(cmc)
let i = 16*15 + 7
let vocm_start_mv = ((v(outp)[i] + v(outn)[i])/2 - 0.6)*1000
let cmc_diff_mv = (v(cmc)[i] - $cmc_op)*1000
echo "vocm_start_mv = $&vocm_start_mv"
echo "cmc_diff_mv = $&cmc_diff_mv"

if abs(vocm_start_mv) < 20 & abs(cmc_diff_mv) < 3
  echo "pm_deg = $pm_diff"
  echo "cm_pm_deg = $pm_cm"
  echo "tau_ns = $tau_ns"
else
  echo "no figures: the servo operating point is not the converged clocked state"
end
.endc
.end
