* Wavzero tc: VREF over 0 to 70 C, box method
.include $ROOT/spice/wavzero_core.spice

vdd vdd 0 {vdd}
xdut vdd 0 vref vrefc pg wavzero_core
cload vref 0 2p
* gate load of the test path on PG
cpg pg 0 1p
* start the operating point with the kick on, so that it finds the conducting state
.nodeset v(xdut.arm)=0.7

.control
set num_threads=1
save v(vref) v(vrefc)
dc temp 0 70 2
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
