* Wavzero tc: VREF over 0 to 70 C, box method

vdd vdd 0 {vdd}
xdut vdd 0 vref vrefc pg ng wavzero_core
cload vref 0 2p
* gate load of the test path on PG, pMOS gates that return to VDD
cpg pg vdd 1p
* start the operating point near the conducting, released state
.nodeset v(xdut.arm)=0 v(vref)=0.85 v(vrefc)=0.85 v(pg)={vdd-0.75} v(ng)=0.6
+ v(xdut.xstack.a)=0.62 v(xdut.xstack.b)=0.75 v(xdut.xstack.s1)=0.12 v(xdut.xstack.s2)=0.22
+ v(xdut.xloop.sr)=0.065 v(xdut.xpre.tmr)={vdd} v(xdut.xpre.ef)=0 v(xdut.hold)={vdd}

.control
set num_threads=1
save v(vref) v(vrefc) v(xdut.arm) v(xdut.xpre.ef)
dc temp 0 70 2
let armmax = vecmax(v(xdut.arm))
let enmax = vecmax(v(xdut.xpre.ef))
if armmax > 0.1
  echo "tc: start-up kick still on (ARM $&armmax V): not the conducting state"
  quit 1
end
if enmax > 0.1
  echo "tc: precharge follower still on (EF $&enmax V): not the released state"
  quit 1
end
let vr = v(vref)
let n = length(vr)
if n < 36
  echo "tc: temperature sweep stopped at point $&n of 36"
  quit 1
end
let vmax = vecmax(vr)
let vmin = vecmin(vr)
let vavg = mean(vr)
let tc = (vmax - vmin) / (vavg * 70) * 1e6
let shift = (vr[35] - v(vrefc)[35]) * 1e3
echo "tc_ppm = $&tc"
echo "vref_mean_v = $&vavg"
echo "vref_minus_vrefc_70c_mv = $&shift"
.endc
.end
