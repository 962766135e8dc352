* Wavzero noise: VREF noise 1 kHz to 10 MHz and the filter pole

vdd vdd 0 {vdd}
xdut vdd 0 vref vrefc pg ng wavzero_core
cload vref 0 2p
* gate load of the test path on PG, pMOS gates that return to VDD
cpg pg vdd 1p
* start the operating point near the conducting, released state
.nodeset v(xdut.arm)=0 v(vref)=0.85 v(vrefc)=0.85 v(pg)={vdd-0.75} v(ng)=0.6
+ v(xdut.xstack.a)=0.62 v(xdut.xstack.b)=0.75 v(xdut.xstack.s1)=0.12 v(xdut.xstack.s2)=0.22
+ v(xdut.xloop.sr)=0.065 v(xdut.xpre.tmr)={vdd} v(xdut.xpre.ef)=0 v(xdut.hold)={vdd}
* small-signal probe into VREFC for the filter response, zero at DC
iprobe 0 vrefc dc 0 ac 1n

.control
set num_threads=1
* KLU gives wrong .noise results here
option sparse
op
let armmax = vecmax(v(xdut.arm))
let enmax = vecmax(v(xdut.xpre.ef))
if armmax > 0.1
  echo "noise: start-up kick still on (ARM $&armmax V): not the conducting state"
  quit 1
end
if enmax > 0.1
  echo "noise: precharge follower still on (EF $&enmax V): not the released state"
  quit 1
end
noise v(vref) iprobe dec 40 1k 10meg
setplot noise2
let vn = onoise_total * 1e6
echo "vn_uv = $&vn"
setplot
ac dec 100 10 100k
let h = db(v(vref) / v(vrefc)) - db(v(vref)[0] / v(vrefc)[0])
meas ac pole_hz when h = -3.0103 fall=1
if pole_hz < 1
  echo "noise: filter pole not found"
  quit 1
end
echo "filter_pole_hz = $&pole_hz"
.endc
.end
