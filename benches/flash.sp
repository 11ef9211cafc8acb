* flash testbench: one stage of the trip-point search, adder, ladder and comparators clocked as in the loop
* junrot.flash writes stage.sp beside this deck: scan, tstop, the staircase of U (Vu, one level a
* clock from (k + 1/2) T for clock k, whose phase 1 starts at (k + 3/4) T) and the solver options
* of the attempt
.include stage.sp
.param tclk = {scan > 0.5 ? 3.25521u : 52.0833u}
.csparam tstop = {tstop}
.csparam tmax = {tclk / 16 * tstep}

Vdd vdd 0 {vdd}

* references through 100 Ohm
Vrefp refp_s 0 0.9
Vrefn refn_s 0 0.3
Vcm cm_s 0 0.6
Rrefp refp_s vrefp 100
Rrefn refn_s vrefn 100
Rcm cm_s vcm 100

* U through 1 kOhm each side around 0.6 V; Vu is in stage.sp
Bup inp_s 0 v=0.6 + 0.5*v(u)
Bun inn_s 0 v=0.6 - 0.5*v(u)
Rinp inp_s inp 1k
Rinn inn_s inn 1k

* V2 at rest as OTA2 holds it: its closed-loop output resistance (about 7/gm of OTA2 with the
* feedback factor of integrator 2 in phase 1) and the capacitance on its output besides the adder
* (Cf2 in series with the summing node, the CMFB sense capacitor, drains and wire)
Vv2 v2_s 0 0.6
Rv2p v2_s v2p 500k
Rv2n v2_s v2n 500k
Cv2p v2p 0 180f
Cv2n v2n 0 180f

* Phases with 2 ns edges through 100 Ohm. A run starts in phase 1, so that the operating point
* finds the taps on the string, and passes one phase 2 to reset Y before clock 0 starts with
* PH1 at 3T/4. LATCH also rises once T/256 after the first fall of PH1: that decision is not
* read, but it leaves every tail as a decision before it would, since the first decision after
* the operating point starts from a fully precharged tail and kicks harder than any later one.
.param edge = 2n
Vph1 ph1_s 0 pulse({vdd} 0 {tclk * 7 / 32} {edge} {edge} {tclk * 17 / 32 - edge} {tclk})
Vph2 ph2_s 0 pulse(0 {vdd} {tclk / 4} {edge} {edge} {tclk * 15 / 32 - edge} {tclk})
Vlatch latch_s 0 pulse(0 {vdd} {tclk * (7 / 32 + 1 / 256)} {edge} {edge}
+ {tclk * (1 / 2 + 1 / 32 - 1 / 16 - 1 / 256) - edge} {tclk})
Rph1 ph1_s PH1 100
Rph2 ph2_s PH2 100
Rlatch latch_s LATCH 100

* the drivers of P1, P2 and LAT in clock_buffers, with their wire loads
Xp1b P1B PH1 vdd 0 sg13g2_inv_2
Xp1 P1 P1B vdd 0 sg13g2_inv_4
Xp2b P2B PH2 vdd 0 sg13g2_inv_2
Xp2 P2 P2B vdd 0 sg13g2_inv_4
Xlatb LATB LATCH vdd 0 sg13g2_inv_2
Xlat LAT LATB vdd 0 sg13g2_inv_4
XWp1 P1 0 cparasitic c=50f
XWp1b P1B 0 cparasitic c=50f
XWp2 P2 0 cparasitic c=50f
XWp2b P2B 0 cparasitic c=50f
XWlat LAT 0 cparasitic c=50f

Xadd inp inn v2p v2n YP YN vcm P1 P1B P2 P2B vdd 0 adder
Xlad vrefp vrefn TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 P1 P1B vdd 0 ladder
Xcmp0 YP YN TAP0 TAP6 LAT T0 vdd 0 comparator
Xcmp1 YP YN TAP1 TAP5 LAT T1 vdd 0 comparator
Xcmp2 YP YN TAP2 TAP4 LAT T2 vdd 0 comparator
Xcmp3 YP YN TAP3 TAP3 LAT T3 vdd 0 comparator
Xcmp4 YP YN TAP4 TAP2 LAT T4 vdd 0 comparator
Xcmp5 YP YN TAP5 TAP1 LAT T5 vdd 0 comparator
Xcmp6 YP YN TAP6 TAP0 LAT T6 vdd 0 comparator

* Y floats in phase 1 and the set-reset latches hold either state, so the operating point gets
* them from here
.ic v(YP)=0.6 v(YN)=0.6 v(T0)=0 v(T1)=0 v(T2)=0 v(T3)=0 v(T4)=0 v(T5)=0 v(T6)=0

* the comparator outputs see the pins of the next stage
CT0 T0 0 5f
CT1 T1 0 5f
CT2 T2 0 5f
CT3 T3 0 5f
CT4 T4 0 5f
CT5 T5 0 5f
CT6 T6 0 5f

.control
save v(vdd) v(LATCH) v(u) v(YP) v(YN) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6)
tran 1n $&tstop 0 $&tmax
wrdata flash.txt v(vdd) v(LATCH) v(u) v(YP) v(YN) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6)
.endc
.end
