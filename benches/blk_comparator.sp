* comparator block testbench: offset, threshold, decision time, kickback, input capacitance
.param scan=0
.param tclk=100n
.param thtop=139m

* supply and clock
Vdd vdd 0 {vdd}
Vlatch latchsrc 0 pulse(0 {vdd} 20n 2n 2n {tclk/2-2n} {tclk})
Rlatch latchsrc latch 100

* stimulus: a staircase that steps while LATCH is low (coarse, then fine about the
* coarse trip point), or a +-1 mV toggle about the fine trip point
Vmode mode 0 0
Vstep stepsize 0 2m
Vstart start 0 -40m
Bstair stair 0 v=v(start) + v(stepsize)*floor(time/{tclk})
Btoggle toggle 0 v=(floor(time/{tclk}) - 2*floor(time/{tclk}/2) > 0.5 ? 1m : -1m)
Bdiff diff 0 v=(v(mode) > 0.5 ? v(toggle) + v(start) : v(stair))
Vkickstep stepsrc 0 pwl(0 0 2.198u 0 2.2u 10m)
Bkick kick 0 v=v(mode)*v(stepsrc)

* threshold zero: INP and INN through 1 kOhm
Bp0 inp0src 0 v=0.6 + 0.5*v(diff) + v(kick)
Bn0 inn0src 0 v=0.6 - 0.5*v(diff)
Rp0 inp0src inp0 1k
Rn0 inn0src inn0 1k
Vth thsrc 0 0.6
Rthp0 thsrc thp0 1k
Rthn0 thsrc thn0 1k
Xzero inp0 inn0 thp0 thn0 latch out0 vdd 0 comparator
Xload0 load0 out0 vdd 0 sg13g2_buf_1

* top threshold, comparator 6 of the flash at an adder gain of 0.81
Bp6 inp6src 0 v=0.6 + 0.5*(v(diff) + {thtop})
Bn6 inn6src 0 v=0.6 - 0.5*(v(diff) + {thtop})
Rp6 inp6src inp6 1k
Rn6 inn6src inn6 1k
Vthp6 thp6src 0 {0.6+thtop/2}
Vthn6 thn6src 0 {0.6-thtop/2}
Rthp6 thp6src thp6 1k
Rthn6 thn6src thn6 1k
Xtop inp6 inn6 thp6 thn6 latch out6 vdd 0 comparator
Xload6 load6 out6 vdd 0 sg13g2_buf_1

.csparam vdd={vdd}
.csparam tclk={tclk}

.control
set num_threads=1
let half = vdd/2
set half = $&half

* coarse staircase, 2 mV steps over +-40 mV; the trip point lies within the step
* before OUT first rises. The first decision after the operating point is skipped,
* since it can come out either way.
save v(out0) v(out6)
tran 0.25n 4.1u
meas tran tflip0 when v(out0)=$half rise=1 td=110n
meas tran tflip6 when v(out6)=$half rise=1 td=110n
let from0 = -40m + 2m*floor(tflip0/tclk) - 2.25m
let from6 = -40m + 2m*floor(tflip6/tclk) - 2.25m
set from0 = $&from0
set from6 = $&from6

* fine staircase, 0.25 mV steps over the last coarse step; Xtop gets its own run
alter vstart dc = $from0
alter vstep dc = 0.25m
tran 0.25n 1.2u
meas tran tfine0 when v(out0)=$half rise=1 td=110n
let offset0 = $from0 + 0.25m*floor(tfine0/tclk)
set offset0 = $&offset0
alter vstart dc = $from6
tran 0.25n 1.2u
meas tran tfine6 when v(out6)=$half rise=1 td=110n
let offset6 = $from6 + 0.25m*floor(tfine6/tclk)
let offset_mv = $offset0*1000
let offset_top_mv = offset6*1000
print offset_mv offset_top_mv

* toggle +-1 mV about the trip point of the zero-threshold comparator
alter vmode dc = 1
let center = $offset0 - 0.125m
alter vstart dc = $&center
save v(latch) v(inp0) v(inn0) v(inp0src) v(inn0src)
tran 0.1n 2.4u
meas tran tl1 when v(latch)=$half rise=6
meas tran to1 when v(out0)=$half cross=1 td=$&tl1
meas tran tl2 when v(latch)=$half rise=7
meas tran to2 when v(out0)=$half cross=1 td=$&tl2
let decision_ns = max(to1 - tl1, to2 - tl2)*1e9
print decision_ns

* charge drawn from the input sources while the latch regenerates
let ip = (v(inp0src)-v(inp0))/1k
let in = (v(inn0src)-v(inn0))/1k
meas tran qp integ ip from=1.415u to=1.468u
meas tran qn integ in from=1.415u to=1.468u
let kick_cm_fc = 0.5*(qp + qn)*1e15
let kick_diff_fc = (qp - qn)*1e15
print kick_cm_fc kick_diff_fc

* input capacitance in precharge, from a 10 mV step on INP; the tail node is still
* charging through the input pair, so the current just before the step is taken off
meas tran ibase avg ip from=2.187u to=2.197u
meas tran qstep integ ip from=2.197u to=2.208u
let cin_ff = (qstep - ibase*11n)/10m*1e15
print cin_ff
.endc
.end
