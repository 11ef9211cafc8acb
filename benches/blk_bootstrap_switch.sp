* bootstrap_switch block testbench: gate droop over a precision half period, settling and gate stress in scan
.param scan=1
.param tscan=3.255u

Vdd vdd 0 {vdd}
Vcmi vcmisrc 0 0.3
Rcmi vcmisrc vcmi 100

* droop: one long track phase of a precision half period, after 3 us of hold, at both
* ends of the input range
Vck ckholdsrc 0 pwl(0 0 3u 0 3.002u {vdd} 29.5u {vdd} 29.502u 0)
Vckb ckbholdsrc 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 29.5u 0 29.502u {vdd})
Rck ckholdsrc ckhold 100
Rckb ckbholdsrc ckbhold 100
Vhigh highsrc 0 0.9
Vlow lowsrc 0 0.3
Rhigh highsrc inhigh 1k
Rlow lowsrc inlow 1k
Xhigh inhigh outhigh ckhold ckbhold vdd 0 bootstrap_switch
Xlow inlow outlow ckhold ckbhold vdd 0 bootstrap_switch
XCloadhigh outhigh 0 cap_cmim w=18.5u l=18.5u
XCloadlow outlow 0 cap_cmim w=18.5u l=18.5u

* settling and stress: the phase-1 switch samples 0.9 V and the phase-2 switch 0.3 V onto the
* bottom plates of the seven input units, at scan speed; each swap moves the plate by full scale.
* The switches take their clocks from the NOR latch of clock_buffers, as in integrator 1, since
* the boost races the slower, non-overlapping edges of P1D and P2D; sharp complementary clocks
* from sources hid a boost that stalled at slow_cold in the loop.
Vph1 ph1src 0 pulse(0 {vdd} 0 2n 2n {tscan/2-tscan/32-2n} {tscan})
Vph2 ph2src 0 pulse(0 {vdd} {tscan/2} 2n 2n {tscan/2-tscan/32-2n} {tscan})
Rph1 ph1src ph1pin 100
Rph2 ph2src ph2pin 100
Xclk ph1pin ph2pin 0 0 0 vdd 0 p1 p1b p2 p2b ph1 ph2 p2e p3 p3b p4 p4b lat rst scanb vdd 0 clock_buffers
Vinp inpsrc 0 0.9
Vinn innsrc 0 0.3
Rinp inpsrc inp 1k
Rinn innsrc inn 1k
Xsample inp bottom ph1 ph2 vdd 0 bootstrap_switch
Xswap inn bottom ph2 ph1 vdd 0 bootstrap_switch
XCu1 vcmi bottom cap_cmim w=7u l=7u
XCu2 vcmi bottom cap_cmim w=7u l=7u
XCu3 vcmi bottom cap_cmim w=7u l=7u
XCu4 vcmi bottom cap_cmim w=7u l=7u
XCu5 vcmi bottom cap_cmim w=7u l=7u
XCu6 vcmi bottom cap_cmim w=7u l=7u
XCu7 vcmi bottom cap_cmim w=7u l=7u
XCwire bottom 0 cparasitic c=50f

.csparam tscan={tscan}

.control
set num_threads=1
save v(xhigh.gate) v(xlow.gate) v(inhigh) v(inlow) v(bottom) v(xsample.gate) v(xswap.gate) v(inp) v(inn)
tran 1n 30u

* boosted gate over 26 us of tracking
meas tran ghigh1 find v(xhigh.gate) at=3.3u
meas tran ghigh2 find v(xhigh.gate) at=29.3u
meas tran glow1 find v(xlow.gate) at=3.3u
meas tran glow2 find v(xlow.gate) at=29.3u
meas tran inhigh1 find v(inhigh) at=3.3u
meas tran inlow1 find v(inlow) at=3.3u
let droop_mv = 1000*max(ghigh1 - ghigh2, glow1 - glow2)
let boost_high_v = ghigh1 - inhigh1
let boost_low_v = glow1 - inlow1
print droop_mv boost_high_v boost_low_v

* error at the end of phase 1 and of phase 2 in the fourth scan clock, and the time
* to reach 0.1 mV in phase 1
let t1start = 3*tscan
let t1end = 3*tscan + tscan/2 - tscan/32
let t2end = 4*tscan - tscan/32
meas tran b1 find v(bottom) at=$&t1end
meas tran b2 find v(bottom) at=$&t2end
meas tran ghold find v(xsample.gate) at=$&t2end
let error1_mv = 1000*(0.9 - b1)
let error2_mv = 1000*(b2 - 0.3)
let error = 0.9 - v(bottom)
meas tran tsettle when error=0.1m fall=1 td=$&t1start
let settle_ns = (tsettle - t1start)*1e9
let gate_hold_mv = 1000*ghold
print error1_mv error2_mv settle_ns gate_hold_mv

* Peak gate-source and gate-drain voltage of both sampling switches from the second clock on,
* against the 1.6 V of VGS_MAX and VGD_MAX in the kit's model cards. A switch that turns on
* boosts its gate while the plate still holds the other input.
let vgs_sample = v(xsample.gate) - v(inp)
let vgd_sample = v(xsample.gate) - v(bottom)
let vgs_swap = v(xswap.gate) - v(inn)
let vgd_swap = v(xswap.gate) - v(bottom)
let tfirst = tscan
meas tran vgs1 max vgs_sample from=$&tfirst to=30u
meas tran vgd1 max vgd_sample from=$&tfirst to=30u
meas tran vgs2 max vgs_swap from=$&tfirst to=30u
meas tran vgd2 max vgd_swap from=$&tfirst to=30u
let vgs_peak_v = max(vgs1, vgs2)
let vgd_peak_v = max(vgd1, vgd2)
let stress_v = max(vgs_peak_v, vgd_peak_v)
print vgs_peak_v vgd_peak_v stress_v
.endc
.end
