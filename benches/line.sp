* Wavzero line: VREF over a 1.8 to 3.6 V supply sweep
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
save v(vref)
dc vdd 1.8 3.6 0.05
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
