DWA pointer through d_cosim at scan timing

.param vdd=1.2
.param per=3.255u

.include ../netlist/dwa.sp
* ngspice folds a .model line to lower case, so the compiled DWA is named relative to the run
* folder and copied there below, before the transient loads it
.model dwa_rtl d_cosim simulation="ivlng" sim_args=["dwa.vvp"] delay=10n

* supply
Vdd vdd 0 {vdd}

* PH2 with 2 ns edges
Vclk clk_src 0 PULSE(0 {vdd} {per/2} 2n 2n {per/2 - per/32 - 2n} {per})
Rclk clk_src clk 100

* reset, released in phase 1 of clock 2 and asserted again late in clock 17
Vrstn rstn_src 0 PWL(0 0 {2.25*per} 0 {2.25*per + 2n} {vdd} {17.85*per} {vdd} {17.85*per + 2n} 0)
Rrstn rstn_src rstn 1k

* thermometer, changing 49 ns before each PH2 edge
* Codes per clock, T6..T0 (clock 11 holds a bubble that counts as three units):
*   0-1    0111111 0000111 (under reset)
*   2-9    0000111 0011111 0000000 1111111 0000011 0111111 0000001 0001111
*   10-17  0001111 1010001 0111111 0000111 0011111 0000011 1111111 0000001
Vt0 t0_src 0 PWL(0.0n 0 1578.5n 0 1580.5n {vdd} 14598.5n {vdd}
+ 14600.5n 0 17853.5n 0 17855.5n {vdd})
Vt1 t1_src 0 PWL(0.0n 0 1578.5n 0 1580.5n {vdd} 14598.5n {vdd}
+ 14600.5n 0 17853.5n 0 17855.5n {vdd} 27618.5n {vdd}
+ 27620.5n 0 30873.5n 0 30875.5n {vdd} 37383.5n {vdd}
+ 37385.5n 0 40638.5n 0 40640.5n {vdd} 56913.5n {vdd}
+ 56915.5n 0)
Vt2 t2_src 0 PWL(0.0n 0 1578.5n 0 1580.5n {vdd} 14598.5n {vdd}
+ 14600.5n 0 17853.5n 0 17855.5n {vdd} 21108.5n {vdd}
+ 21110.5n 0 24363.5n 0 24365.5n {vdd} 27618.5n {vdd}
+ 27620.5n 0 30873.5n 0 30875.5n {vdd} 37383.5n {vdd}
+ 37385.5n 0 40638.5n 0 40640.5n {vdd} 50403.5n {vdd}
+ 50405.5n 0 53658.5n 0 53660.5n {vdd} 56913.5n {vdd}
+ 56915.5n 0)
Vt3 t3_src 0 PWL(0.0n 0 1578.5n 0 1580.5n {vdd} 4833.5n {vdd}
+ 4835.5n 0 11343.5n 0 11345.5n {vdd} 14598.5n {vdd}
+ 14600.5n 0 17853.5n 0 17855.5n {vdd} 21108.5n {vdd}
+ 21110.5n 0 24363.5n 0 24365.5n {vdd} 27618.5n {vdd}
+ 27620.5n 0 30873.5n 0 30875.5n {vdd} 37383.5n {vdd}
+ 37385.5n 0 40638.5n 0 40640.5n {vdd} 43893.5n {vdd}
+ 43895.5n 0 47148.5n 0 47150.5n {vdd} 50403.5n {vdd}
+ 50405.5n 0 53658.5n 0 53660.5n {vdd} 56913.5n {vdd}
+ 56915.5n 0)
Vt4 t4_src 0 PWL(0.0n 0 1578.5n 0 1580.5n {vdd} 4833.5n {vdd}
+ 4835.5n 0 11343.5n 0 11345.5n {vdd} 14598.5n {vdd}
+ 14600.5n 0 17853.5n 0 17855.5n {vdd} 21108.5n {vdd}
+ 21110.5n 0 24363.5n 0 24365.5n {vdd} 27618.5n {vdd}
+ 27620.5n 0 37383.5n 0 37385.5n {vdd} 43893.5n {vdd}
+ 43895.5n 0 47148.5n 0 47150.5n {vdd} 50403.5n {vdd}
+ 50405.5n 0 53658.5n 0 53660.5n {vdd} 56913.5n {vdd}
+ 56915.5n 0)
Vt5 t5_src 0 PWL(0.0n 0 1578.5n 0 1580.5n {vdd} 4833.5n {vdd}
+ 4835.5n 0 17853.5n 0 17855.5n {vdd} 21108.5n {vdd}
+ 21110.5n 0 24363.5n 0 24365.5n {vdd} 27618.5n {vdd}
+ 27620.5n 0 40638.5n 0 40640.5n {vdd} 43893.5n {vdd}
+ 43895.5n 0 53658.5n 0 53660.5n {vdd} 56913.5n {vdd}
+ 56915.5n 0)
Vt6 t6_src 0 PWL(0.0n 0 17853.5n 0 17855.5n {vdd} 21108.5n {vdd}
+ 21110.5n 0 37383.5n 0 37385.5n {vdd} 40638.5n {vdd}
+ 40640.5n 0 53658.5n 0 53660.5n {vdd} 56913.5n {vdd}
+ 56915.5n 0)
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k
Rt5 t5_src t5 1k
Rt6 t6_src t6 1k

Xdut clk rstn t0 t1 t2 t3 t4 t5 t6 s0 s1 s2 s3 s4 s5 s6 vdd 0 dwa

* DAC driver inputs as load
Xl0 l0 s0 vdd 0 sg13g2_inv_1
Xl1 l1 s1 vdd 0 sg13g2_inv_1
Xl2 l2 s2 vdd 0 sg13g2_inv_1
Xl3 l3 s3 vdd 0 sg13g2_inv_1
Xl4 l4 s4 vdd 0 sg13g2_inv_1
Xl5 l5 s5 vdd 0 sg13g2_inv_1
Xl6 l6 s6 vdd 0 sg13g2_inv_1

.tran 5n {18*per}

.control
set num_threads=1
shell cp $ROOT/build/dwa.vvp dwa.vvp
save v(vdd) v(clk) v(rstn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
+ v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6)
run
let half = v(vdd)[0] / 2

* first selection after release, from the PH2 pin
meas tran clk_to_sel_s trig v(clk) val=$&half rise=3 targ v(s0) val=$&half rise=1

* vectors belong to a plot, so everything below is taken on the new one
linearize v(vdd) v(rstn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
+ v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6)
let half = v(vdd)[0] / 2
let per = 3.255e-6
let dt = time[1] - time[0]

* bit i of the thermometer and of the selection, weighted 2^i
let tcode = (v(t0) gt half) + 2 * (v(t1) gt half) + 4 * (v(t2) gt half) + 8 * (v(t3) gt half)
+ + 16 * (v(t4) gt half) + 32 * (v(t5) gt half) + 64 * (v(t6) gt half)
let tcount = (v(t0) gt half) + (v(t1) gt half) + (v(t2) gt half) + (v(t3) gt half)
+ + (v(t4) gt half) + (v(t5) gt half) + (v(t6) gt half)
let scode = (v(s0) gt half) + 2 * (v(s1) gt half) + 4 * (v(s2) gt half) + 8 * (v(s3) gt half)
+ + 16 * (v(s4) gt half) + 32 * (v(s5) gt half) + 64 * (v(s6) gt half)

* expected rotation, clock by clock
let pointer = 0
let mismatches = 0
let clocks = 0
let units = 0
let k = 0
while k lt 18
  let edge = k * per + per / 2
  let before = floor((edge - 5n) / dt + 0.5)
  let after = floor((edge + per / 4) / dt + 0.5)
  let n = tcount[before]
  let expected = 0
  if v(rstn)[before] gt half
    let expected = (2^n - 1) * 2^pointer
    let expected = expected % 128 + floor(expected / 128)
    let pointer = (pointer + n) % 7
    let units = units + n
  end
  if scode[after] ne expected
    let mismatches = mismatches + 1
    let code = tcode[before]
    let got = scode[after]
    echo "clock $&k: thermometer $&code gave selection $&got, expected $&expected"
  end
  let clocks = clocks + 1
  let k = k + 1
end

* asynchronous clear
let cleared = floor((17.85 * per + 100n) / dt + 0.5)
let got = scode[cleared]
if got ne 0
  let mismatches = mismatches + 1
  echo "RSTN left selection $&got"
end

* a selection that never leaves zero means the RTL never ran
let active = vecmax(scode)
if active eq 0
  echo "no selection from d_cosim"
  quit 1
end

echo "clocks = $&clocks"
echo "units = $&units"
echo "mismatches = $&mismatches"
.endc

.end
