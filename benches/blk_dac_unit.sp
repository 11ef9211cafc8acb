* dac_unit block testbench: break-before-make margin and bottom-plate settling at scan speed
.param scan=1
.param tscan=3.255u

Vdd vdd 0 {vdd}

* references and the top plates (VCMI) through 100 Ohm
Vrefp refpsrc 0 0.9
Vrefn refnsrc 0 0.3
Vcmi vcmisrc 0 0.3
Rrefp refpsrc vrefp 100
Rrefn refnsrc vrefn 100
Rcmi vcmisrc vcmi 100

* delayed phases, 2 ns edges through 100 Ohm
Vph1d ph1dsrc 0 pulse(0 {vdd} 0 2n 2n {tscan/2-tscan/64-2n} {tscan})
Vph2d ph2dsrc 0 pulse(0 {vdd} {tscan/2} 2n 2n {tscan/2-tscan/64-2n} {tscan})
Rph1d ph1dsrc ph1d 100
Rph2d ph2dsrc ph2d 100

* SEL turns with the rising edge of PH2D: together with it in clocks 0 and 1, 1.5 ns
* after it in clock 3 and 1 ns ahead of it in clock 4
Vsel selsrc 0 pwl(0 0 {0.5*tscan} 0 {0.5*tscan+2n} {vdd} {1.5*tscan} {vdd} {1.5*tscan+2n} 0
+ {3.5*tscan+1.5n} 0 {3.5*tscan+3.5n} {vdd} {4.5*tscan-1n} {vdd} {4.5*tscan+1n} 0)
Rsel selsrc sel 100

Xdut sel ph1d ph2d vrefp vrefn botp botn vdd 0 dac_unit
XCp vcmi botp cap_cmim w=7u l=7u
XCn vcmi botn cap_cmim w=7u l=7u
XCwirep botp 0 cparasitic c=5f
XCwiren botn 0 cparasitic c=5f

.csparam tscan={tscan}

.control
set num_threads=1
save v(xdut.down) v(xdut.downb) v(xdut.up) v(xdut.upb) v(botp) v(botn)
tran 0.5n 19.5u

* A switch counts as conducting once its gate is 0.1 V past its reference: NMOS
* gate above 0.4 V, PMOS gate below 0.8 V.
let pdown = v(xdut.down) gt 0.4
let pup = v(xdut.upb) lt 0.8
let nup = v(xdut.up) gt 0.4
let ndown = v(xdut.downb) lt 0.8
let both = (pdown and pup) or (nup and ndown)
meas tran overlap integ both from=0 to=19.5u
let overlap_ns = overlap*1e9

* smaller gate drive of the two switches of a half, worst instant
let drivepdown = v(xdut.down) - 0.3
let drivepup = 0.9 - v(xdut.upb)
let drivenup = v(xdut.up) - 0.3
let drivendown = 0.9 - v(xdut.downb)
let commonp = 0.5*(drivepdown + drivepup - abs(drivepdown - drivepup))
let commonn = 0.5*(drivenup + drivendown - abs(drivenup - drivendown))
meas tran worstp max commonp from=0 to=19.5u
meas tran worstn max commonn from=0 to=19.5u
let gate_overlap_mv = 1000*max(worstp, worstn)

* Break-before-make margin: time from the last switch of a half going off to the next
* one coming on. Only the windows where SEL turns near the rising edge of PH2D are
* scanned point by point, since an ngspice loop over the whole run takes minutes.
let n = length(time)
let margin = 1
let event = 0
while event < 4
  let tevent = (0.5 + event + (event gt 1))*tscan
  let i = n - mean(time ge (tevent - 5n))*n
  let last = n - mean(time ge (tevent + 40n))*n
  let offp = time[i]
  let offn = time[i]
  while i < last
    let j = i + 1
    if pdown[i] > pdown[j] or pup[i] > pup[j]
      let offp = time[j]
    end
    if nup[i] > nup[j] or ndown[i] > ndown[j]
      let offn = time[j]
    end
    if pdown[i] < pdown[j] or pup[i] < pup[j]
      let margin = min(margin, time[j] - offp)
    end
    if nup[i] < nup[j] or ndown[i] < ndown[j]
      let margin = min(margin, time[j] - offn)
    end
    let i = j
  end
  let event = event + 1
end
let margin_ns = margin*1e9
print overlap_ns gate_overlap_mv margin_ns

* settling of both plates at the start of clock 2, P from VREFP to VREFN and N back
let tstart = 2*tscan
let tend = 2*tscan + tscan/2 - tscan/64 - 1n
meas tran tp when v(botp)=0.3001 fall=1 td=$&tstart
meas tran tn when v(botn)=0.8999 rise=1 td=$&tstart
meas tran bp find v(botp) at=$&tend
meas tran bn find v(botn) at=$&tend
let settle_ns = (max(tp, tn) - tstart)*1e9
let error_uv = 1e6*max(abs(bp - 0.3), abs(bn - 0.9))
print settle_ns error_uv
.endc
.end
