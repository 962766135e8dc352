Wavzero test bus: operating points in normal, buffered-VREF and loop-current mode

.include $ROOT/spice/wavzero.spice
.lib cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi

* The pad's resistors have their bulk on a net named sub!, which is local to each
* subcircuit and floats, so the operating point drifts. It is made global and tied to VSS.
.global sub!
vsub sub! 0 0

* SUPPLIES
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}

* TESTER'S SEQUENCE
* Two DC sweeps of seq walk the tester's sequence, so that every mode is solved from the settled
* state before it and not from a guess. Both start with EN_BUF high, the gate open and the pin
* forced to 1.0 V:
*   0..1   the tester lets the pin go
*   1..2   SEL_V rises, TEST follows VREF (buffered-VREF mode at 2)
*   3..4   EN_BUF falls (normal mode at 4)
*   4..5   EN_IMIR and SEL_I rise (loop-current mode at 5)
* No step of a sweep can turn the buffer on or open its gate onto the buffered pin, since the
* shifter swings its output across VDD within a millivolt of its input. From those steps Newton,
* gmin and source stepping all failed on some samples at slow and 3.6 V, and the fallback
* transient then left the core a few tenths of a mV off.
vseq seq 0 0

* CONTROLS
bbuf drv_en_buf 0 v = {vddd}*pwl(v(seq), 0,1, 3,1, 4,0, 5,0)
rden_buf drv_en_buf EN_BUF 1k
bsel_v drv_sel_v 0 v = {vddd}*pwl(v(seq), 0,0, 1,0, 2,1, 3,0, 5,0)
rdsel_v drv_sel_v SEL_V 1k
bimir drv_imir 0 v = {vddd}*pwl(v(seq), 0,0, 4,0, 5,1)
rden_imir drv_imir EN_IMIR 1k
rdsel_i drv_imir SEL_I 1k

* DUT
xwz VDD 0 VDDD VREF TEST EN_BUF SEL_V EN_IMIR SEL_I wavzero
cvref VREF 0 2p

* PAD AND TESTER
* The tester reads the pin through 1 Gohm and forces it to 1.0 V through 100 ohm, except in
* buffered mode. The force is let go over twelve decades of conductance while the gate is open,
* so the pin stays near 1.0 V and then moves only to VREF, far above the step of the pad's
* diode model at 78 mV.
xpad 0 VDD 0 VDD PAD TEST sg13g2_IOPadAnalog
cpad PAD 0 100p
vtester drv_tester 0 1.0
rmeter drv_tester PAD 1G
bforce PAD drv_tester i = 1e-2*(v(PAD) - v(drv_tester))*pow(10, -12*pwl(v(seq), 0,0, 1,1, 2,1, 3,0, 5,0))

* Start near the conducting, released state of the core, with the buffer enabled and the pin at
* the forced 1.0 V. The stack starts midway between its values at 0 and 70 C, as in the startup
* bench. Left free, it cost four fast runs their first point. Where a step of a sweep fails,
* ngspice starts it again from these nodesets.
.nodeset v(xwz.xcore.arm)=0 v(VREF)=0.85 v(xwz.VREFC)=0.85 v(xwz.PG)={vdd-0.75} v(xwz.ng)=0.6
+ v(xwz.xcore.xstack_a)=0.648 v(xwz.xcore.xstack_b)=0.754 v(xwz.xcore.xstack_s1)=0.113
+ v(xwz.xcore.xstack_s2)=0.211 v(xwz.xcore.xloop_sr)=0.0625 v(xwz.xcore.xpre_tmr)={vdd} v(xwz.xcore.xpre_ef)=0 v(xwz.xcore.hold)={vdd}
+ v(xwz.xcore.xpre_x)=0 v(xwz.xcore.xpre_es)=0 v(xwz.xcore.xpre_esb)={vdd} v(TEST)=1.0 v(PAD)=1.0
+ v(xwz.xbuf.tail)=1.78 v(xwz.xbuf.tu)=1.78 v(xwz.xbuf.v1)=0.67 v(xwz.xbuf.d2)=0.55
+ v(xwz.xbuf.pb)={vdd-0.82} v(xwz.xbuf.nb)=0.56 v(xwz.buf)=0.85

.control
set num_threads=1
* A step of the walk gets 500 Newton iterations before ngspice starts it again from the nodesets.
option reltol=1e-5 vntol=1e-9 itl2=500
save v(VREF) v(TEST) v(xwz.VREFC) i(vtester) v(xwz.xcore.arm) v(xwz.xcore.xpre_ef)

* Where a point still fails, the fallback transient of 10 us would leave the start-up and the
* precharge timer half way, so it runs 5 ms. The checks below reject a walk whose core moved.
optran 1 1 1 1u 5m 0

* BUFFERED-VREF WALK
dc vseq 0 2 0.05
let points = length(v(VREF))
if points <> 41
  echo no figures: the buffered-VREF walk ended after $&points of 41 points
  quit 1
end
let vref_buf = v(VREF)[40]
let test_buf = v(TEST)[40]
let vrefc_buf = v(xwz.VREFC)[40]
let vrefc_high = vecmax(v(xwz.VREFC))
let vrefc_low = vecmin(v(xwz.VREFC))
* references into this walk's plot, read after the second walk
set walk = "$curplot"
set at_vref_buf = ".vref_buf"
set at_test_buf = ".test_buf"
set at_vrefc_buf = ".vrefc_buf"
set at_vrefc_high = ".vrefc_high"
set at_vrefc_low = ".vrefc_low"

* NORMAL AND LOOP-CURRENT WALK
dc vseq 3 5 0.05
let points = length(v(VREF))
if points <> 41
  echo no figures: the loop-current walk ended after $&points of 41 points
  quit 1
end
* points of normal and loop-current mode
let normal = 20
let imir = 40
let vref = v(VREF)
let vrefc = v(xwz.VREFC)
let tester = i(vtester)
let arm = v(xwz.xcore.arm)
let enable = v(xwz.xcore.xpre_ef)

* FIGURES
let vref_normal = vref[normal]
let vrefc_normal = vrefc[normal]
let settled = abs(vref_normal - vrefc_normal)
let drift = vecmax(abs(vrefc - vrefc_normal))
let vref_buf = $walk$at_vref_buf
let test_buf = $walk$at_test_buf
let settled_buf = abs(vref_buf - $walk$at_vrefc_buf)
if settled_buf > settled
  let settled = settled_buf
end
let drift_buf = max(abs($walk$at_vrefc_high - vrefc_normal), abs($walk$at_vrefc_low - vrefc_normal))
if drift_buf > drift
  let drift = drift_buf
end
* the copy sinks its current from the pin
let copy_na = 1e9*(tester[normal] - tester[imir])
let arm_normal = arm[normal]
let enable_normal = enable[normal]
echo normal-mode VREF $&vref_normal V, ARM $&arm_normal V, EF $&enable_normal V
echo loop-current copy $&copy_na nA, TM 00 minus TM 10
echo VREFC moves at most $&drift V over the two walks, VREF is at most $&settled V from it
if vref_normal < 0.75 or vref_normal > 1.35
  echo no figures: VREF is outside the function range in normal mode
  quit 1
end
if arm_normal > 0.1 or enable_normal > 0.1
  echo no figures: the start-up or the precharge follower is still on in normal mode
  quit 1
end
* A fallback transient leaves VREF charging through the filter, millivolts from VREFC.
if settled > 1e-4
  echo no figures: VREF is not settled to VREFC in normal or buffered-VREF mode
  quit 1
end
if drift > 1e-4
  echo no figures: VREFC moved over the walks, so the core solved to another state
  quit 1
end
if copy_na < 20
  echo no figures: the loop-current mode was not entered
  quit 1
end

let error_mv = 1e3*(test_buf - vref_buf)
let shift_buf = 1e3*(vref_buf - vref_normal)
let shift_imir = 1e3*(vref[imir] - vref_normal)
let vref_shift_mv = shift_buf
if abs(shift_imir) > abs(shift_buf)
  let vref_shift_mv = shift_imir
end
print error_mv
print vref_shift_mv
.endc

.end
