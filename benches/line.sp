* Wavzero line: VREF over a 1.8 to 3.6 V supply sweep

vdd vdd 0 {vdd}
xdut vdd 0 vref vrefc pg ng wavzero_core
cload vref 0 2p
* gate load of the test path on PG, pMOS gates that return to VDD
cpg pg vdd 1p
* start the operating point near the conducting, released state at 1.8 V, where the sweep begins
.nodeset v(xdut.arm)=0 v(vref)=0.85 v(vrefc)=0.85 v(pg)=1.05 v(ng)=0.6
+ v(xdut.xstack.a)=0.62 v(xdut.xstack.b)=0.75 v(xdut.xstack.s1)=0.12 v(xdut.xstack.s2)=0.22
+ v(xdut.xloop.sr)=0.065 v(xdut.xpre.tmr)=1.8 v(xdut.xpre.ef)=0 v(xdut.hold)=1.8

.control
set num_threads=1
save v(vref) v(xdut.arm) v(xdut.xpre.ef)
dc vdd 1.8 3.6 0.05
let armmax = vecmax(v(xdut.arm))
let enmax = vecmax(v(xdut.xpre.ef))
if armmax > 0.1
  echo "line: start-up kick still on (ARM $&armmax V): not the conducting state"
  quit 1
end
if enmax > 0.1
  echo "line: precharge follower still on (EF $&enmax V): not the released state"
  quit 1
end
let vr = v(vref)
let n = length(vr)
if n < 37
  echo "line: supply sweep stopped at point $&n of 37"
  quit 1
end
let vmax = vecmax(vr)
let vmin = vecmin(vr)
let vavg = mean(vr)
let line = (vmax - vmin) / (vavg * 1.8) * 1e6
let v18 = vr[0]
let v36 = vr[36]
echo "line_ppm_v = $&line"
echo "vref_1v8_v = $&v18"
echo "vref_3v6_v = $&v36"
.endc
.end
