* adder block testbench: gain with the flash as its load, injection, kickback, hold drift
.param scan=1
.param tper=3.255u

* supplies and references, references through 100 Ohm
Vdd vdd 0 {vdd}
Vvcm vcmsrc 0 0.6
Rvcm vcmsrc vcm 100
Vrefp refpsrc 0 0.9
Rrefp refpsrc vrefp 100
Vrefn refnsrc 0 0.3
Rrefn refnsrc vrefn 100

* phases with 2 ns edges through 100 Ohm
Vph1 ph1src 0 pulse(0 {vdd} 0 2n 2n {tper/2-tper/32-2n} {tper})
Vph1b ph1bsrc 0 pulse({vdd} 0 0 2n 2n {tper/2-tper/32-2n} {tper})
Vph2 ph2src 0 pulse(0 {vdd} {tper/2} 2n 2n {tper/2-tper/32-2n} {tper})
Vph2b ph2bsrc 0 pulse({vdd} 0 {tper/2} 2n 2n {tper/2-tper/32-2n} {tper})
Vlatch latchsrc 0 pulse(0 {vdd} {tper/2-tper/32+tper/256} 2n 2n {tper/2-tper/32-tper/256-2n} {tper})
Rph1 ph1src ph1 100
Rph1b ph1bsrc ph1b 100
Rph2 ph2src ph2 100
Rph2b ph2bsrc ph2b 100
Rlatch latchsrc latch 100

* inputs through 1 kOhm: U = +-128.6 mV and V2 = +-64.3 mV differential, so Y = +-85.7 mV x g,
* midway between two thresholds; the sign turns in the reset phase of the third clock
Vsign sign 0 pwl(0 1 {1.75*tper} 1 {1.75*tper+2n} -1)
Bup upsrc 0 v=0.6 + 64.3m*v(sign)
Bun unsrc 0 v=0.6 - 64.3m*v(sign)
Bv2p v2psrc 0 v=0.6 + 32.15m*v(sign)
Bv2n v2nsrc 0 v=0.6 - 32.15m*v(sign)
Rup upsrc up 1k
Run unsrc un 1k
Rv2p v2psrc v2p 1k
Rv2n v2nsrc v2n 1k

Xadder up un v2p v2n yp yn vcm ph1 ph1b ph2 ph2b vdd 0 adder

* the flash: seven comparators on the ladder, each output into a buffer
Xladder vrefp vrefn tap0 tap1 tap2 tap3 tap4 tap5 tap6 ph1 ph1b vdd 0 ladder
Xc0 yp yn tap0 tap6 latch t0 vdd 0 comparator
Xc1 yp yn tap1 tap5 latch t1 vdd 0 comparator
Xc2 yp yn tap2 tap4 latch t2 vdd 0 comparator
Xc3 yp yn tap3 tap3 latch t3 vdd 0 comparator
Xc4 yp yn tap4 tap2 latch t4 vdd 0 comparator
Xc5 yp yn tap5 tap1 latch t5 vdd 0 comparator
Xc6 yp yn tap6 tap0 latch t6 vdd 0 comparator
Xb0 b0 t0 vdd 0 sg13g2_buf_1
Xb1 b1 t1 vdd 0 sg13g2_buf_1
Xb2 b2 t2 vdd 0 sg13g2_buf_1
Xb3 b3 t3 vdd 0 sg13g2_buf_1
Xb4 b4 t4 vdd 0 sg13g2_buf_1
Xb5 b5 t5 vdd 0 sg13g2_buf_1
Xb6 b6 t6 vdd 0 sg13g2_buf_1

* one unit capacitor alone, ramped at 1 V/us, for the kT/C estimate
Vramp ramp 0 pwl(0 0 1u 1)
Xunit ramp 0 cap_cmim w=7u l=7u
Btemp celsius 0 v=temper

.csparam vdd={vdd}
.csparam tper={tper}

.control
set num_threads=1
save v(yp) v(yn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) i(vramp) v(celsius)
let half = vdd/2

* scan speed; clock 1 holds +85.7 mV x g and clock 2 holds -85.7 mV x g
tran 1n 9.765u
meas tran cramp find i(vramp) at=0.5u
meas tran celsius find v(celsius) at=0.5u
let cu = abs(cramp)/1e6
let k = 1
while k < 3
  let tbefore = k*tper + tper/2 - tper/32 - 1n
  let theld = k*tper + tper/2 - tper/32 + tper/256
  let tdecided = theld + 40n
  let treset = k*tper - tper/32 + 20n
  let tsettled = k*tper + 100n
  meas tran ypr find v(yp) at=$&treset
  meas tran ynr find v(yn) at=$&treset
  meas tran yps find v(yp) at=$&tsettled
  meas tran yns find v(yn) at=$&tsettled
  meas tran ypb find v(yp) at=$&tbefore
  meas tran ynb find v(yn) at=$&tbefore
  meas tran yph find v(yp) at=$&theld
  meas tran ynh find v(yn) at=$&theld
  meas tran ypd find v(yp) at=$&tdecided
  meas tran ynd find v(yn) at=$&tdecided
  meas tran level0 find v(t0) at=$&tdecided
  meas tran level1 find v(t1) at=$&tdecided
  meas tran level2 find v(t2) at=$&tdecided
  meas tran level3 find v(t3) at=$&tdecided
  meas tran level4 find v(t4) at=$&tdecided
  meas tran level5 find v(t5) at=$&tdecided
  meas tran level6 find v(t6) at=$&tdecided
  let code = (level0 gt half) + (level1 gt half) + (level2 gt half) + (level3 gt half)
  let code = code + (level4 gt half) + (level5 gt half) + (level6 gt half)
  if k = 1
    let held1 = yph - ynh
    let before1 = ypb - ynb
    let code1 = code
  else
    let held2 = yph - ynh
    let before2 = ypb - ynb
    let code2 = code
  end
  let k = k + 1
end

* The last clock gives the injection at reset and at the end of phase 1, the drift of Y
* through phase 1 and the kickback of the seven comparators, each as common mode and
* as difference.
let gain = (held1 - held2)/(2*0.2572/3)
let gain_before_hold = (before1 - before2)/(2*0.2572/3)
let offset_mv = 1000*0.5*(held1 + held2)
let code_pos = code1
let code_neg = code2
let inj_reset_mv = 1000*(0.5*(ypr + ynr) - 0.6)
let inj_reset_diff_mv = 1000*(ypr - ynr)
let inj_hold_mv = 1000*0.5*(yph + ynh - ypb - ynb)
let inj_hold_diff_mv = 1000*((yph - ynh) - (ypb - ynb))
let drift_mv = 1000*0.5*(ypb + ynb - yps - yns)
let kick_mv = 1000*0.5*(ypd + ynd - yph - ynh)
let kick_diff_mv = 1000*((ypd - ynd) - (yph - ynh))
let cu_ff = cu*1e15

* kT/C estimate of the held difference, reset plus phase 1 on each side
let ktc_uv = 1e6*sqrt(4*1.380649e-23*(celsius + 273.15)/(3*cu/gain))
print gain gain_before_hold offset_mv code_pos code_neg
print inj_reset_mv inj_reset_diff_mv inj_hold_mv inj_hold_diff_mv
print drift_mv kick_mv kick_diff_mv cu_ff ktc_uv

* precision speed, for the drift of Y over the long phase 1
alterparam tper=52.08u
reset
let tper = 52.08u
tran 10n 156.24u
let k = 1
while k < 3
  let tbefore = k*tper + tper/2 - tper/32 - 1n
  let theld = k*tper + tper/2 - tper/32 + tper/256
  let tdecided = theld + 40n
  let treset = k*tper - tper/32 + 20n
  let tsettled = k*tper + 100n
  meas tran ypr find v(yp) at=$&treset
  meas tran ynr find v(yn) at=$&treset
  meas tran yps find v(yp) at=$&tsettled
  meas tran yns find v(yn) at=$&tsettled
  meas tran ypb find v(yp) at=$&tbefore
  meas tran ynb find v(yn) at=$&tbefore
  meas tran yph find v(yp) at=$&theld
  meas tran ynh find v(yn) at=$&theld
  meas tran ypd find v(yp) at=$&tdecided
  meas tran ynd find v(yn) at=$&tdecided
  meas tran level0 find v(t0) at=$&tdecided
  meas tran level1 find v(t1) at=$&tdecided
  meas tran level2 find v(t2) at=$&tdecided
  meas tran level3 find v(t3) at=$&tdecided
  meas tran level4 find v(t4) at=$&tdecided
  meas tran level5 find v(t5) at=$&tdecided
  meas tran level6 find v(t6) at=$&tdecided
  let code = (level0 gt half) + (level1 gt half) + (level2 gt half) + (level3 gt half)
  let code = code + (level4 gt half) + (level5 gt half) + (level6 gt half)
  if k = 1
    let held1 = yph - ynh
    let before1 = ypb - ynb
    let code1 = code
  else
    let held2 = yph - ynh
    let before2 = ypb - ynb
    let code2 = code
  end
  let k = k + 1
end
let gain_precision = (held1 - held2)/(2*0.2572/3)
let drift_precision_mv = 1000*0.5*(ypb + ynb - yps - yns)
let code_pos_precision = code1
let code_neg_precision = code2
print gain_precision drift_precision_mv code_pos_precision code_neg_precision
.endc
.end
