* Wavzero startup: the whole circuit in normal mode from 0 V, then a brown-out to 1.0 V

.include $ROOT/spice/wavzero.spice
.lib cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi

* The pad's resistors take their substrate from sub!, local to each subcircuit unless global.
.global sub!
vsub sub! 0 0

* SUPPLIES
* ramp comes from the row's conditions
.csparam ramp_s={ramp}
* the dc value serves the operating point, the waveform the transient
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd} 4.2m {vdd} 4.21m 1.0 9.21m 1.0 9.22m {vdd})
viddq vdd vdd_dut 0
vddd vddd 0 0

* CONTROLS
* The controller sits in the VDDD domain, which is off, so its outputs hold the pins low
* through their output resistance, with 1 pF of wiring each.
ren_buf EN_BUF 0 2k
rsel_v SEL_V 0 2k
ren_imir EN_IMIR 0 2k
rsel_i SEL_I 0 2k
cen_buf EN_BUF 0 1p
csel_v SEL_V 0 1p
cen_imir EN_IMIR 0 1p
csel_i SEL_I 0 1p

* DUT
xwz vdd_dut 0 vddd VREF TEST EN_BUF SEL_V EN_IMIR SEL_I wavzero
cvref VREF 0 2p

* PAD AND TESTER
* For the operating point the tester holds the pin at 1.0 V through 100 ohm, as in the testbus
* bench. It then lets the pin go: 100 pF and its 1 Gohm input.
xpad 0 vddd 0 vdd PAD TEST sg13g2_IOPadAnalog
cpad PAD 0 100p
rtester PAD force 100
vtester force 0 1.0
* The transient starts the pin at 0.5 V. The kit's model of the pad's secondary diode steps its
* current and charge at about 78 mV of reverse bias, as in the top bench.
.ic v(PAD)=0.5 v(TEST)=0.5

* Start the operating point near the conducting, released state of the core, with the stack
* between its values at 0 and 70 C and the test buffer's inner nodes at their off levels. From a
* floating guess of the stack Newton failed at 70 C, and from its 70 C values it failed for three
* of ten mismatch samples at slow, 0 C; the fallback transient then found the zero state.
.nodeset v(xwz.xcore.arm)=0 v(VREF)=0.85 v(xwz.VREFC)=0.85 v(xwz.PG)={vdd-0.75} v(xwz.ng)=0.6
+ v(xwz.xcore.xstack_a)=0.648 v(xwz.xcore.xstack_b)=0.754 v(xwz.xcore.xstack_s1)=0.113
+ v(xwz.xcore.xstack_s2)=0.211 v(xwz.xcore.xloop_sr)=0.0625 v(xwz.xcore.xpre_tmr)={vdd} v(xwz.xcore.xpre_ef)=0 v(xwz.xcore.hold)={vdd}
+ v(xwz.xcore.xpre_x)=0 v(xwz.xcore.xpre_es)=0 v(xwz.xcore.xpre_esb)={vdd}
+ v(xwz.xbuf.tu)={vdd} v(xwz.xbuf.bu)={vdd} v(xwz.xbuf.pb)={vdd} v(xwz.xbuf.tail)=0 v(xwz.xbuf.v1)=0
+ v(xwz.xbuf.d2)=0 v(xwz.xbuf.ml1s1)=0 v(xwz.xbuf.ml1s2)=0 v(xwz.xbuf.ml2s1)=0 v(xwz.xbuf.ml2s2)=0
+ v(xwz.xbuf.nb)=0 v(xwz.buf)=0

.control
set num_threads=1
save v(VREF) i(viddq) v(xwz.xcore.arm) v(xwz.xcore.xpre_ef)

* FINAL VALUE FROM THE CONDUCTING OPERATING POINT
op
let armmax = vecmax(v(xwz.xcore.arm))
let enmax = vecmax(v(xwz.xcore.xpre_ef))
if armmax > 0.1
  echo "startup: start-up kick still on (ARM $&armmax V): not the conducting state"
  quit 1
end
if enmax > 0.1
  echo "startup: precharge follower still on (EF $&enmax V): not the released state"
  quit 1
end
let vop = v(VREF)
if vop < 0.5
  echo "startup: VREF at $&vop V in the operating point: not a settled, conducting state"
  quit 1
end
set vfinal = $&vop

* START-UP FROM 0 V AND BROWN-OUT
alter vtester dc = 0
alter rtester = 1G
* The kit's MOS models have no Newton limiting, and after one failed iteration at a fast edge
* ngspice retries the step from the diverged solution, which ends the run with "timestep too
* small". A 1 us step limit, a charge tolerance under the few fF of the start-up's inner nodes
* and trtol=1 keep the steps short through the kick and the release. A run that still stops is
* made again with a shorter limit, and each stop is printed.
option chgtol=1e-17 trtol=1
tran 1u 11.2m 0 1u
let tlast = time[length(time) - 1]
if tlast < 11.19m
  echo "startup: the transient stopped at $&tlast s with a 1 us step limit"
  tran 1u 11.2m 0 0.7u
  let tlast = time[length(time) - 1]
end
if tlast < 11.19m
  echo "startup: the transient stopped at $&tlast s with a 0.7 us step limit"
  tran 1u 11.2m 0 0.45u
  let tlast = time[length(time) - 1]
end
if tlast < 11.19m
  echo "startup: the transient stopped at $&tlast s with a 0.45 us step limit"
  quit 1
end
let vfinal = $vfinal
let band = 0.01 * vfinal
let err = abs(v(VREF) - vfinal)

* every measure starts from a sentinel, since a failed one keeps its old value
let v_up = -1
let t_in = -1
let t_out = -1
let peak_up = -1
let peak_down = -1
meas tran v_up find v(VREF) at=4.19m
meas tran t_in when err = $&band fall=last to=4.2m
meas tran t_out when err = $&band fall=last
meas tran peak_up max v(VREF) from=0 to=4.2m
meas tran peak_down max v(VREF) from=9.21m
if v_up < 0 | t_in < 0 | t_out < 0 | peak_up < 0 | peak_down < 0
  echo "startup: a measure found nothing"
  quit 1
end

let vend = v(VREF)[length(v(VREF)) - 1]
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

* SUPPLY CURRENT DURING THE START
* Charge drawn from VDD on a 1 us grid, differenced over 10 us, from 50 us after the
* ramp's end to the end of the start-up window, and from 50 us after the brown-out
* return to the end of the run.
linearize i(viddq)
let q = integ(i(viddq))
let nq = length(q)
let k0 = floor((ramp_s + 50u) / 1u)
let k1 = floor(4.2m / 1u) - 10
let kb0 = floor((9.22m + 50u) / 1u)
let kb1 = floor(11.2m / 1u) - 10
if kb1 + 10 >= nq
  echo "startup: current window past the end of the run"
  quit 1
end
let iwin = 0
let k = k0
while k <= kb1
  if k > k1 & k < kb0
    let k = kb0
  end
  let w = (q[k + 10] - q[k]) / 10u
  if w > iwin
    let iwin = w
  end
  let k = k + 1
end
let iwin_ua = iwin * 1e6

echo "startup_current_ua = $&iwin_ua"
.endc
.end
