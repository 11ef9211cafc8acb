* Bench servo of the OTA benches, included at their top level: it holds OTA1's or OTA2's inputs
* and CMC at the balance that the clocked SC CMFB converges to (CMC - VBN = Vout,cm - 0.6 V, the
* output differential at 0), for .op, and through its inductors only at DC, so .ac and .noise see
* the loop open. The benches open it by alter of rservop, rservon and rservoc before the transient.
Bservop servop 0 v=v(outn)-0.3
Bservon servon 0 v=v(outp)-0.3
Bservoc servoc 0 v=(v(outp)+v(outn))/2-0.6+v(vbn)
Rservop servop servop_l 1
Rservon servon servon_l 1
Rservoc servoc servoc_l 1
Lservop servop_l inp 1e18
Lservon servon_l inn 1e18
Lservoc servoc_l cmc 1e18
* The servo also holds the transient's own operating point, through switches that open 1 ns in,
* so that the clocked run starts from the converged state rather than from an operating point
* with CMC and the OTA inputs left to gate leakage; ngspice treats an S switch as open in .ac
* and .noise, so these do not load the loop there.
Sholdp servop inp hold 0 servo_hold
Sholdn servon inn hold 0 servo_hold
Sholdc servoc cmc hold 0 servo_hold
Vhold hold 0 pwl(0 1 1n 1 2n 0)
.model servo_hold sw vt=0.5 vh=0 ron=1 roff=1e16
