* Wavzero startup: VREF settling from 0 V, then a brown-out to 1.0 V
.include $ROOT/spice/wavzero_core.spice

.param ramp=1e-5
.csparam ramp_s={ramp}
* the dc value serves the operating point, the waveform the transient
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd} 4.2m {vdd} 4.21m 1.0 9.21m 1.0 9.22m {vdd})
xdut vdd 0 vref vrefc pg wavzero_core
cload vref 0 2p
* gate load of the test path on PG
cpg pg 0 1p
* start the operating point with the kick on, so that it finds the conducting state
.nodeset v(xdut.arm)=0.7

.control
set num_threads=1
save v(vref)

* FINAL VALUE FROM THE CONDUCTING OPERATING POINT
op
let vop = v(vref)
set vfinal = $&vop

* START-UP FROM 0 V AND BROWN-OUT
tran 1u 11.2m
let vfinal = $vfinal
let band = 0.01 * vfinal
let err = abs(v(vref) - vfinal)
meas tran v_up find v(vref) at=4.19m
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

meas tran t_in when err = $&band fall=last to=4.2m
let settle = (t_in - ramp_s) * 1e6
if settle < 0
  let settle = 0
end
meas tran t_out when err = $&band fall=last
let recovery = (t_out - 9.22m) * 1e6
if recovery < 0
  let recovery = 0
end
meas tran vref_dip_min min v(vref) from=4.2m to=9.22m
echo "settle_us = $&settle"
echo "brownout_recovery_us = $&recovery"
echo "vref_final_v = $&vfinal"
.endc
.end
