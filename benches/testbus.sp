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

* CONTROLS
ven_buf drv_en_buf 0 0
rden_buf drv_en_buf EN_BUF 1k
vsel_v drv_sel_v 0 0
rdsel_v drv_sel_v SEL_V 1k
ven_imir drv_en_imir 0 0
rden_imir drv_en_imir EN_IMIR 1k
vsel_i drv_sel_i 0 0
rdsel_i drv_sel_i SEL_I 1k

* DUT
xwz VDD 0 VDDD VREF TEST EN_BUF SEL_V EN_IMIR SEL_I wavzero
cvref VREF 0 2p

* PAD AND TESTER
* The tester holds the pad at 1.0 V through 100 ohm, and reads the buffered VREF through 1 Gohm.
xpad 0 VDD 0 VDD PAD TEST sg13g2_IOPadAnalog
cpad PAD 0 100p
vtester drv_tester 0 1.0
rtester drv_tester PAD 100

* Start every operating point near the conducting, released state of the core, and the buffer
* near its enabled state: from the off state's guess, Newton fails for some mismatch samples in
* buffered mode, and the fallback transient then stops where the pad's diode model steps.
* The stack is left free. Its typical guess misses the slow corner by up to 56 mV (xstack_a),
* and from it Newton, gmin and source stepping all failed in normal mode on some samples.
* The precharge's interlock is set to its released state.
.nodeset v(xwz.xbuf.tail)=1.78 v(xwz.xbuf.tu)=1.78 v(xwz.xbuf.v1)=0.67 v(xwz.xbuf.d2)=0.55
+ v(xwz.xbuf.pb)={vdd-0.82} v(xwz.xbuf.nb)=0.56 v(xwz.buf)=0.85 v(TEST)=0.85 v(PAD)=0.85
+ v(xwz.xcore.arm)=0 v(VREF)=0.85 v(xwz.VREFC)=0.85 v(xwz.PG)={vdd-0.75} v(xwz.ng)=0.6
+ v(xwz.xcore.xloop_sr)=0.065 v(xwz.xcore.xpre_tmr)={vdd} v(xwz.xcore.xpre_ef)=0 v(xwz.xcore.hold)={vdd}
+ v(xwz.xcore.xpre_x)=0 v(xwz.xcore.xpre_es)=0 v(xwz.xcore.xpre_esb)={vdd}

.control
set num_threads=1
option reltol=1e-5 vntol=1e-9
save v(VREF) v(TEST) v(xwz.VREFC) i(vtester)
set at_vref = ".v(VREF)"
set at_vrefc = ".v(xwz.VREFC)"
set at_test = ".v(TEST)"
set at_tester = ".i(vtester)"
let high = @vddd[dc]
set drive = "$&high"

* Where the core's operating point still fails, the fallback transient of 10 us would
* leave the start-up and the precharge timer half way, so it runs 5 ms. Every op starts
* afresh, and a fallback can end in a core state a few mV from the one that Newton
* finds, so VREFC is compared between the modes. Reltol 1e-5 with vntol 1 nV gives
* the figures of 1e-7 to within 0.01 uV.
optran 1 1 1 1u 5m 0

* NORMAL MODE
* The pin is held here as in loop-current mode, so that the pad's leakage at 1.0 V cancels in
* the difference of the two currents. A floating pin also made this operating point fail at
* slow and 3.6 V on some mismatch samples.
op
set vref_normal = "$curplot$at_vref"
set vrefc_normal = "$curplot$at_vrefc"
set i_normal = "$curplot$at_tester"

* BUFFERED VREF
alter ven_buf dc = $drive
alter vsel_v dc = $drive
alter rtester 1G
op
set vref_buf = "$curplot$at_vref"
set vrefc_buf = "$curplot$at_vrefc"
set test_buf = "$curplot$at_test"

* LOOP CURRENT
alter ven_buf dc = 0
alter vsel_v dc = 0
alter ven_imir dc = $drive
alter vsel_i dc = $drive
alter rtester 100
op
set vref_imir = "$curplot$at_vref"
set vrefc_imir = "$curplot$at_vrefc"
set i_imir = "$curplot$at_tester"

* FIGURES
let vref_normal = $vref_normal
let settled = abs(vref_normal - $vrefc_normal)
let drift_buf = abs($vrefc_buf - $vrefc_normal)
let drift_imir = abs($vrefc_imir - $vrefc_normal)
* the copy sinks its current from the pin
let copy_na = 1e9*($i_normal - $i_imir)
echo normal-mode VREF $&vref_normal V, loop-current copy $&copy_na nA, TM 00 minus TM 10
echo VREFC moves $&drift_buf V in buffered mode and $&drift_imir V in loop-current mode
if vref_normal < 0.75 or vref_normal > 1.35
  echo no figures: VREF is outside the function range in normal mode
  quit 1
end
if settled > 2e-3
  echo no figures: VREF is not settled to VREFC in normal mode
  quit 1
end
if drift_buf > 1e-4 or drift_imir > 1e-4
  echo no figures: VREFC differs between the modes, so the core solved to another state
  quit 1
end
if copy_na < 20
  echo no figures: the loop-current mode was not entered
  quit 1
end

let error_mv = 1e3*($test_buf - $vref_buf)
let shift_buf = 1e3*($vref_buf - vref_normal)
let shift_imir = 1e3*($vref_imir - vref_normal)
let vref_shift_mv = shift_buf
if abs(shift_imir) > abs(shift_buf)
  let vref_shift_mv = shift_imir
end
print error_mv
print vref_shift_mv
.endc

.end
