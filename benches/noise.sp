* Wavzero noise: VREF noise 1 kHz to 10 MHz and the filter pole
.include $ROOT/spice/wavzero_core.spice

vdd vdd 0 {vdd}
xdut vdd 0 vref vrefc pg wavzero_core
cload vref 0 2p
* gate load of the test path on PG
cpg pg 0 1p
* start the operating point with the kick on, so that it finds the conducting state
.nodeset v(xdut.arm)=0.7
* small-signal probe into VREFC for the filter response, zero at DC
iprobe 0 vrefc dc 0 ac 1n

.control
set num_threads=1
* KLU gives wrong .noise results here
option sparse
op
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
