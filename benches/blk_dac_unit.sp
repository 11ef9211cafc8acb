* DAC block testbench: three units on their phase generator, break-before-make and settling at scan speed
.param scan=1
.param tclk=3.25521u
.param edge=2n
.param t0=100n

Vdd vdd 0 {vdd}

* references, VCMI and the summing node (held at VCMI here) through 100 Ohm
Vrefp refp_s 0 0.9
Vrefn refn_s 0 0.3
Vcmi cmi_s 0 0.3
Vsum sum_s 0 0.3
Rrefp refp_s vrefp 100
Rrefn refn_s vrefn 100
Rcmi cmi_s vcmi 100
Rsum sum_s sum 100

* phases as in the loop, 2 ns edges through 100 Ohm
Vph1 ph1_s 0 pulse(0 {vdd} {t0} {edge} {edge} {tclk*(1/2-1/32)-edge} {tclk})
Vph2 ph2_s 0 pulse(0 {vdd} {t0+tclk/2} {edge} {edge} {tclk*(1/2-1/32)-edge} {tclk})
Vlatch latch_s 0 pulse(0 {vdd} {t0+tclk*(1/2-1/32+1/256)} {edge} {edge}
+ {tclk*(1/2+1/32-1/16-1/256)-edge} {tclk})
Rph1 ph1_s ph1 100
Rph2 ph2_s ph2 100
Rlatch latch_s latch 100
Xclk ph1 ph2 0 0 latch vdd 0 p1 p1b p2 p2b p1d p2d p2e p3 p3b p4 p4b lat rst scanb vdd 0
+ clock_buffers

* Selections through 1 ns edges. Unit 0 turns 20 ns into phase 2 and unit 1 90 ns in, the two ends
* of the DWA's window. Unit 2 turns at times the DWA never uses (in phase 1, and in phase 2 after
* LATCH has fallen), to show that a misplaced change still breaks before it makes.
* unit 0: 0 1 0 1 1 0 over clocks 0 to 5
Vsel0 sel0_s 0 pwl(0 0 {t0+0.5*tclk+20n} 0 {t0+0.5*tclk+21n} {vdd} {t0+1.5*tclk+20n} {vdd}
+ {t0+1.5*tclk+21n} 0 {t0+2.5*tclk+20n} 0 {t0+2.5*tclk+21n} {vdd} {t0+4.5*tclk+20n} {vdd}
+ {t0+4.5*tclk+21n} 0)
* unit 1: 1 0 0 1 0 1
Vsel1 sel1_s 0 pwl(0 {vdd} {t0+0.5*tclk+90n} {vdd} {t0+0.5*tclk+91n} 0 {t0+2.5*tclk+90n} 0
+ {t0+2.5*tclk+91n} {vdd} {t0+3.5*tclk+90n} {vdd} {t0+3.5*tclk+91n} 0 {t0+4.5*tclk+90n} 0
+ {t0+4.5*tclk+91n} {vdd})
* unit 2: turns in the middle of phase 1 of clock 1 and just after LATCH falls in clock 3
Vsel2 sel2_s 0 pwl(0 0 {t0+1.25*tclk} 0 {t0+1.25*tclk+1n} {vdd} {t0+3.9375*tclk+5n} {vdd}
+ {t0+3.9375*tclk+6n} 0)
Rsel0 sel0_s sel0 100
Rsel1 sel1_s sel1 100
Rsel2 sel2_s sel2 100

Xdac0 sel0 p1d p2e vrefp vrefn botp0 botn0 vdd 0 dac_unit
Xdac1 sel1 p1d p2e vrefp vrefn botp1 botn1 vdd 0 dac_unit
Xdac2 sel2 p1d p2e vrefp vrefn botp2 botn2 vdd 0 dac_unit

* unit capacitors and their top plates as in integrator 1: VCMI in phase 2, summing node in phase 1
XCp0 topp botp0 cap_cmim w=7u l=7u
XCp1 topp botp1 cap_cmim w=7u l=7u
XCp2 topp botp2 cap_cmim w=7u l=7u
XCn0 topn botn0 cap_cmim w=7u l=7u
XCn1 topn botn1 cap_cmim w=7u l=7u
XCn2 topn botn2 cap_cmim w=7u l=7u
XMtcp topp p2 vcmi 0 sg13_lv_nmos w=2u l=0.13u
XMtcn topn p2 vcmi 0 sg13_lv_nmos w=2u l=0.13u
XMtsp topp p1 sum 0 sg13_lv_nmos w=2u l=0.13u
XMtsn topn p1 sum 0 sg13_lv_nmos w=2u l=0.13u
XWtopp topp 0 cparasitic c=10f
XWtopn topn 0 cparasitic c=10f
XWbp0 botp0 0 cparasitic c=3f
XWbp1 botp1 0 cparasitic c=3f
XWbp2 botp2 0 cparasitic c=3f
XWbn0 botn0 0 cparasitic c=3f
XWbn1 botn1 0 cparasitic c=3f
XWbn2 botn2 0 cparasitic c=3f

.csparam tclk={tclk}
.csparam t0={t0}

.control
set num_threads=1
save v(p1) v(p2) v(topp) v(topn) v(botp0) v(botn0) v(botp1) v(botn1)
+ @n.xdac0.xmpn.nsg13_lv_nmos[ids] @n.xdac0.xmpp.nsg13_lv_pmos[ids]
+ @n.xdac0.xmnn.nsg13_lv_nmos[ids] @n.xdac0.xmnp.nsg13_lv_pmos[ids]
+ @n.xdac1.xmpn.nsg13_lv_nmos[ids] @n.xdac1.xmpp.nsg13_lv_pmos[ids]
+ @n.xdac1.xmnn.nsg13_lv_nmos[ids] @n.xdac1.xmnp.nsg13_lv_pmos[ids]
+ @n.xdac2.xmpn.nsg13_lv_nmos[ids] @n.xdac2.xmpp.nsg13_lv_pmos[ids]
+ @n.xdac2.xmnn.nsg13_lv_nmos[ids] @n.xdac2.xmnp.nsg13_lv_pmos[ids]
tran 0.1n 19.7u 0 2n

* Charge through both switches of a plate at once: the smaller of the two channel currents,
* integrated over each clock. A plate that conducts through one switch at a time gives only
* the leakage of the other.
let p0n = abs(@n.xdac0.xmpn.nsg13_lv_nmos[ids])
let p0p = abs(@n.xdac0.xmpp.nsg13_lv_pmos[ids])
let n0n = abs(@n.xdac0.xmnn.nsg13_lv_nmos[ids])
let n0p = abs(@n.xdac0.xmnp.nsg13_lv_pmos[ids])
let p1n = abs(@n.xdac1.xmpn.nsg13_lv_nmos[ids])
let p1p = abs(@n.xdac1.xmpp.nsg13_lv_pmos[ids])
let n1n = abs(@n.xdac1.xmnn.nsg13_lv_nmos[ids])
let n1p = abs(@n.xdac1.xmnp.nsg13_lv_pmos[ids])
let p2n = abs(@n.xdac2.xmpn.nsg13_lv_nmos[ids])
let p2p = abs(@n.xdac2.xmpp.nsg13_lv_pmos[ids])
let n2n = abs(@n.xdac2.xmnn.nsg13_lv_nmos[ids])
let n2p = abs(@n.xdac2.xmnp.nsg13_lv_pmos[ids])
let both = (p0n + p0p - abs(p0n - p0p)) / 2
let both = both + (n0n + n0p - abs(n0n - n0p)) / 2
let both = both + (p1n + p1p - abs(p1n - p1p)) / 2
let both = both + (n1n + n1p - abs(n1n - n1p)) / 2
let both = both + (p2n + p2p - abs(p2n - p2p)) / 2
let both = both + (n2n + n2p - abs(n2n - n2p)) / 2
let shoot = 0
let clock = 0
while clock < 6
  let from = t0 + clock * tclk
  let to = from + tclk
  meas tran charge integ both from=$&from to=$&to
  let shoot = max(shoot, charge)
  let clock = clock + 1
end
* all six plates in one clock, so the worst plate takes at most this
let shoot_fc = shoot * 1e15

* plates of units 0 and 1 against their references just before their top plates open
let settle = 0
let clock = 1
while clock < 6
  let end1 = t0 + clock * tclk + tclk * (1/2 - 1/32) - 1n
  let end2 = t0 + clock * tclk - tclk / 32 - 1n
  meas tran p01 find v(botp0) at=$&end1
  meas tran n01 find v(botn0) at=$&end1
  meas tran p11 find v(botp1) at=$&end1
  meas tran n11 find v(botn1) at=$&end1
  meas tran p02 find v(botp0) at=$&end2
  meas tran n02 find v(botn0) at=$&end2
  meas tran p12 find v(botp1) at=$&end2
  meas tran n12 find v(botn1) at=$&end2
  let settle = max(settle, min(abs(p01 - 0.9), abs(p01 - 0.3)))
  let settle = max(settle, min(abs(n01 - 0.9), abs(n01 - 0.3)))
  let settle = max(settle, min(abs(p11 - 0.9), abs(p11 - 0.3)))
  let settle = max(settle, min(abs(n11 - 0.9), abs(n11 - 0.3)))
  let settle = max(settle, min(abs(p02 - 0.9), abs(p02 - 0.3)))
  let settle = max(settle, min(abs(n02 - 0.9), abs(n02 - 0.3)))
  let settle = max(settle, min(abs(p12 - 0.9), abs(p12 - 0.3)))
  let settle = max(settle, min(abs(n12 - 0.9), abs(n12 - 0.3)))
  let clock = clock + 1
end
let settle_uv = settle * 1e6

* top plates never leave the rails while they float between the phases
meas tran topmin min v(topp) from=$&t0 to=19.7u
meas tran topmin_n min v(topn) from=$&t0 to=19.7u
meas tran topmax max v(topp) from=$&t0 to=19.7u
meas tran topmax_n max v(topn) from=$&t0 to=19.7u
let top_min_mv = 1000 * min(topmin, topmin_n)
let top_max_mv = 1000 * max(topmax, topmax_n)
print shoot_fc settle_uv top_min_mv top_max_mv
.endc
.end
