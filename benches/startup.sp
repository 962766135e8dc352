* Wavzero startup: VREF settling from 0 V, then a brown-out to 1.0 V

.param ramp=1e-5
.csparam ramp_s={ramp}
* the dc value serves the operating point, the waveform the transient
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd} 4.2m {vdd} 4.21m 1.0 9.21m 1.0 9.22m {vdd})
xdut vdd 0 vref vrefc pg ng wavzero_core
cload vref 0 2p
* gate load of the test path on PG
cpg pg 0 1p
* start the operating point near the conducting, released state
.nodeset v(xdut.arm)=0 v(vref)=0.85 v(vrefc)=0.85 v(pg)={vdd-0.75} v(ng)=0.6
+ v(xdut.xstack.a)=0.62 v(xdut.xstack.b)=0.75 v(xdut.xstack.s1)=0.12 v(xdut.xstack.s2)=0.22
+ v(xdut.xloop.sr)=0.065 v(xdut.xpre.tmr)={vdd} v(xdut.xpre.ef)=0 v(xdut.xpre.efb)={vdd}

.control
set num_threads=1
save v(vref) v(xdut.arm) v(xdut.xpre.ef)

* FINAL VALUE FROM THE CONDUCTING OPERATING POINT
op
let armmax = vecmax(v(xdut.arm))
let enmax = vecmax(v(xdut.xpre.ef))
if armmax > 0.1
  echo "startup: start-up kick still on (ARM $&armmax V): not the conducting state"
  quit 1
end
if enmax > 0.1
  echo "startup: precharge follower still on (EF $&enmax V): not the released state"
  quit 1
end
let vop = v(vref)
set vfinal = $&vop

* START-UP FROM 0 V AND BROWN-OUT
tran 1u 11.2m
let vfinal = $vfinal
let band = 0.01 * vfinal
let err = abs(v(vref) - vfinal)

* every measure starts from a sentinel, since a failed one keeps its old value
let v_up = -1
let t_in = -1
let t_out = -1
let peak_up = -1
let peak_down = -1
meas tran v_up find v(vref) at=4.19m
meas tran t_in when err = $&band fall=last to=4.2m
meas tran t_out when err = $&band fall=last
meas tran peak_up max v(vref) from=0 to=4.2m
meas tran peak_down max v(vref) from=9.21m
if v_up < 0 | t_in < 0 | t_out < 0 | peak_up < 0 | peak_down < 0
  echo "startup: a measure found nothing"
  quit 1
end

let vend = v(vref)[length(v(vref)) - 1]
let off_up = abs(v_up - vfinal)
let off_end = abs(vend - vfinal)
if off_up > band
  echo "startup: VREF ends the start-up $&off_up V from the operating point"
  quit 1
end
if off_end > band
  echo "startup: VREF ends the brown-out $&off_end V from the operating point"
  quit 1
end

let settle = (t_in - ramp_s) * 1e6
if settle < 0
  let settle = 0
end
let recovery = (t_out - 9.22m) * 1e6
if recovery < 0
  let recovery = 0
end

* peak from the start of the ramp and of the brown-out return, over the final value
let peak = peak_up
if peak_down > peak
  let peak = peak_down
end
let overshoot = (peak / vfinal - 1) * 100
echo "settle_us = $&settle"
echo "brownout_recovery_us = $&recovery"
echo "vref_overshoot_pct = $&overshoot"
echo "vref_final_v = $&vfinal"
.endc
.end
