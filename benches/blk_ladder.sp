* ladder block testbench: tap voltages under the flash, string current
.param scan=1
.param tscan=3.255u
.param gain=0.747

Vdd vdd 0 {vdd}
Vrefp refpsrc 0 0.9
Vrefn refnsrc 0 0.3
Rrefp refpsrc vrefp 100
Rrefn refnsrc vrefn 100
Vy ysrc 0 0.6
Ryp ysrc yp 1k
Ryn ysrc yn 1k
Vlatch latchsrc 0 pulse(0 {vdd} {tscan/2-tscan/32+tscan/256} 2n 2n {tscan/2-tscan/32-tscan/256-2n} {tscan})
Rlatch latchsrc latch 100
Vph1 ph1src 0 pulse(0 {vdd} 0 2n 2n {tscan/2-tscan/32-2n} {tscan})
Vph1b ph1bsrc 0 pulse({vdd} 0 0 2n 2n {tscan/2-tscan/32-2n} {tscan})
Rph1 ph1src ph1 100
Rph1b ph1bsrc ph1b 100

Xladder vrefp vrefn tap0 tap1 tap2 tap3 tap4 tap5 tap6 ph1 ph1b vdd 0 ladder

* the flash as load, each comparator on its pair of taps
Xc0 yp yn tap0 tap6 latch t0 vdd 0 comparator
Xc1 yp yn tap1 tap5 latch t1 vdd 0 comparator
Xc2 yp yn tap2 tap4 latch t2 vdd 0 comparator
Xc3 yp yn tap3 tap3 latch t3 vdd 0 comparator
Xc4 yp yn tap4 tap2 latch t4 vdd 0 comparator
Xc5 yp yn tap5 tap1 latch t5 vdd 0 comparator
Xc6 yp yn tap6 tap0 latch t6 vdd 0 comparator

.csparam tscan={tscan}
.csparam gain={gain}

.control
set num_threads=1
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) i(vrefp)
tran 2n 6.6u

* taps just before the second evaluation, against 0.6 V + (k - 3) x 28.57 mV x g
let tread = tscan + tscan/2 - tscan/32 + tscan/256 - 1n
let step = 28.571m*gain
meas tran v0 find v(tap0) at=$&tread
meas tran v1 find v(tap1) at=$&tread
meas tran v2 find v(tap2) at=$&tread
meas tran v3 find v(tap3) at=$&tread
meas tran v4 find v(tap4) at=$&tread
meas tran v5 find v(tap5) at=$&tread
meas tran v6 find v(tap6) at=$&tread
meas tran iref find i(vrefp) at=$&tread
let tap0_mv = 1000*v0
let tap1_mv = 1000*v1
let tap2_mv = 1000*v2
let tap3_mv = 1000*v3
let tap4_mv = 1000*v4
let tap5_mv = 1000*v5
let tap6_mv = 1000*v6
let error0 = abs(v0 - 0.6 + 3*step)
let error1 = abs(v1 - 0.6 + 2*step)
let error2 = abs(v2 - 0.6 + step)
let error3 = abs(v3 - 0.6)
let error4 = abs(v4 - 0.6 - step)
let error5 = abs(v5 - 0.6 - 2*step)
let error6 = abs(v6 - 0.6 - 3*step)
let tap_error_mv = 1000*max(max(max(error0, error1), max(error2, error3)), max(max(error4, error5), error6))
let string_ua = 1e6*abs(iref)
let string_uw = 0.6*string_ua
print tap0_mv tap1_mv tap2_mv tap3_mv tap4_mv tap5_mv tap6_mv
print tap_error_mv string_ua string_uw
.endc
.end
