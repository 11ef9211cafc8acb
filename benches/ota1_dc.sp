* ota1_dc: ota1 DC gain, offset and noise in the first integrator network

.include ota1_network.sp

.control
set num_threads=1

* converged state from the servo
alter vrstoff dc=-1.2
op
let cmc_now = v(cmc)
let tclk_now = v(tclk)
let scan_now = v(scanv)
set cmc_op = $&cmc_now
set tclk = $&tclk_now
set scan = $&scan_now
* input-referred noise at the precision bias: an early estimate from .noise, since ngspice
* has no periodic noise analysis and the clocked circuit is silent in transient
if $scan < 0.5
  noise v(outp,outn) vprobe dec 20 0.1 18.75
  setplot noise2
  let noise_now = inoise_total*1e6
  set noise_uv = $&noise_now
end

* clocked transient with the servo open
* Resistors switched by alter open the servo, since ngspice treats an S switch as open
* in .ac and .noise. Left closed, the inductors would keep feeding the gate leakage that
* they carried at .op.
alter rservop = 1e16
alter rservon = 1e16
alter rservoc = 1e16
alter racp = 1e16
alter racn = 1e16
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
* of those that reach into +-0.2 V of output; the gain counts only when these windows span
* both -0.2 V and +0.2 V.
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
  if low < 0.2 & high > -0.2
    let g = (vod[$k+2]-vod[$k])/(vid[$k+2]-vid[$k])
    if g < gmin
      let gmin = g
    end
    if low <= -0.2
      let reach_low = 1
    end
    if high >= 0.2
      let reach_high = 1
    end
  end
end

* offset: summing-node difference where the output crosses zero, averaged over both
* ramp directions to cancel the ramp's own input term
let crossings = 0
let offset_sum = 0
let k = 24
while k < 51
  if vod[k]*vod[k+1] < 0
    let offset_sum = offset_sum + vid[k] - vod[k]*(vid[k+1]-vid[k])/(vod[k+1]-vod[k])
    let crossings = crossings + 1
  end
  let k = k + 1
end

if abs(vocm_start_mv) < 20 & abs(cmc_diff_mv) < 3 & crossings = 2 & gmin > 0 & reach_low & reach_high
  let gain_db = 20*log10(gmin)
  let offset_mv = offset_sum/2*1000
  echo "gain_db = $&gain_db"
  echo "offset_mv = $&offset_mv"
  if $scan < 0.5
    echo "noise_uvrms = $noise_uv"
  end
else
  echo "no figures: the clocked state is not converged, or the ramp does not span +-0.2 V"
end
.endc
.end
