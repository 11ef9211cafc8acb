* bias block testbench: leg currents and drain-source headroom at both bias levels
.param scan=0

Vdd vdd 0 {vdd}
Ibias vdd ibias 250n
Vscan scan_src 0 {scan*vdd}
Rscan scan_src scan 100
Vscanb scanb_src 0 {(1-scan)*vdd}
Rscanb scanb_src scanb 100
Xbias ibias scan scanb vbp vbpc vbnc vbn vdd 0 bias

.control
set num_threads=1
op
print v(vbp) v(vbpc) v(vbnc) v(vbn)

* current and headroom (|VDS| - VDSAT) of every mirror device in the legs
foreach dev xr1 xr2 xp1 xp2 xp3 xp4 xc1 xc2 xc3 xc4 xnt xmn
  let ids_na = abs(@n.xbias.{$dev}.nsg13_lv_nmos[ids])*1e9
  let headroom_mv = (abs(@n.xbias.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xbias.{$dev}.nsg13_lv_nmos[vdss]))*1000
  echo "$dev: $&ids_na nA, headroom $&headroom_mv mV"
end
foreach dev xn1 xn2 xmp xmpc xpb xpt
  let ids_na = abs(@n.xbias.{$dev}.nsg13_lv_pmos[ids])*1e9
  let headroom_mv = (abs(@n.xbias.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xbias.{$dev}.nsg13_lv_pmos[vdss]))*1000
  echo "$dev: $&ids_na nA, headroom $&headroom_mv mV"
end
.endc
.end
