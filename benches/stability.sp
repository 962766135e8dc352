Wavzero stability: loop gain of the test buffer, gate closed onto the pad and gate open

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

* CONTROLS, BUFFERED-VREF MODE
ven_buf drv_en_buf 0 {vddd}
rden_buf drv_en_buf EN_BUF 1k
vsel_v drv_sel_v 0 {vddd}
rdsel_v drv_sel_v SEL_V 1k
ven_imir drv_en_imir 0 0
rden_imir drv_en_imir EN_IMIR 1k
vsel_i drv_sel_i 0 0
rdsel_i drv_sel_i SEL_I 1k

* DUT
xwz VDD 0 VDDD VREF TEST EN_BUF SEL_V EN_IMIR SEL_I wavzero
cvref VREF 0 2p

* PAD AND TESTER'S METER
xpad 0 VDD 0 VDD PAD TEST sg13g2_IOPadAnalog
cpad PAD 0 100p
rmeter PAD 0 10meg

* PRECHARGE FOLLOWER, ON A CORE OF ITS OWN
* Its timer is held at 0 V, as during start-up, so that the follower drives VREF through the
* T-switch with the filter in place. The same H/(1 - H) reading gives its loop gain.
vddp vddp 0 {vdd}
xpc vddp 0 vref_p vrefc_p pg_p ng_p wavzero_core
cref_p vref_p 0 2p
cpg_p pg_p vddp 1p
vtmr_p xpc.xpre.tmr 0 0
iinj_p 0 vrefc_p dc 0 ac 1n
.nodeset v(xpc.arm)=0 v(vref_p)=0.85 v(vrefc_p)=0.85 v(pg_p)={vdd-0.75} v(ng_p)=0.6
+ v(xpc.xloop.sr)=0.065 v(xpc.xpre.ef)={vdd} v(xpc.hold)=0 v(xpc.xpre.fout)=0.85
+ v(xpc.xpre.x)={vdd} v(xpc.xpre.es)={vdd} v(xpc.xpre.esb)=0

* The buffer's feedback is a wire inside tbuf, so the loop is not cut. VREF is driven
* through 1 F, open at DC so that the core sets the operating point, and the loop gain
* of the unity-gain follower is T = H/(1 - H) with H = v(buf)/v(VREF).
.csparam vdd_v={vdd}
vinj drv_inj 0 dc 0 ac 1
cinj drv_inj VREF 1

* Start every operating point near the conducting, released state of the core, and the buffer
* near its enabled state. From the off buffer's guess, Newton, gmin and source stepping all fail
* on the extracted core, and the fallback transient leaves VREF where the 1 F source holds it.
* The stack is left free, as in the testbus bench, and the precharge's interlock is set
* to its released state. The buffer's tail is left free too. Held at 1.78 V, 0.16 V under
* its solution at fast and 3.6 V, it made Newton fail there, and the fallbacks had given no
* figure after 27 minutes.
.nodeset v(xwz.xbuf.v1)=0.67 v(xwz.xbuf.d2)=0.55
+ v(xwz.xbuf.pb)={vdd-0.82} v(xwz.xbuf.nb)=0.56 v(xwz.buf)=0.85 v(TEST)=0.85 v(PAD)=0.85
.nodeset v(xwz.xcore.arm)=0 v(VREF)=0.85 v(xwz.VREFC)=0.85 v(xwz.PG)={vdd-0.75} v(xwz.ng)=0.6
+ v(xwz.xcore.xloop_sr)=0.065 v(xwz.xcore.xpre_tmr)={vdd} v(xwz.xcore.xpre_ef)=0 v(xwz.xcore.hold)={vdd}
+ v(xwz.xcore.xpre_x)=0 v(xwz.xcore.xpre_es)=0 v(xwz.xcore.xpre_esb)={vdd}

.control
set num_threads=1
option reltol=1e-4
save v(VREF) v(xwz.buf) v(xwz.VREFC) v(xpc.xpre.fout) v(vrefc_p) v(xpc.arm) v(xpc.xpre.ef)

* The core's operating point does not always converge from zero, and the fallback
* transient of 10 us leaves the start-up and the precharge timer half way, so the
* fallback runs 5 ms, at reltol 1e-4 where its steps do not stall.
optran 1 1 1 1u 5m 0

* The test buffer's rows hold from 2.5 V, where its input pair has headroom.
if vdd_v >= 2.5

  * GATE CLOSED ONTO THE PAD
  op
  let settled = abs(v(VREF) - v(xwz.VREFC))
  set settled = "$&settled"
  ac dec 40 10m 100meg
  let h = v(xwz.buf)/v(VREF)
  let t = h/(1 - h)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fc_closed = -1
  let ph_closed = 0
  meas ac fc_closed when tdb=0 fall=1
  meas ac ph_closed find tph at=fc_closed
  let pm_closed_deg = 180 + ph_closed
  set fc_closed = "$&fc_closed"
  set pm_closed = "$&pm_closed_deg"

  * GATE OPEN
  alter vsel_v dc=0
  ac dec 40 10m 100meg
  let h = v(xwz.buf)/v(VREF)
  let t = h/(1 - h)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fc_open = -1
  let ph_open = 0
  meas ac fc_open when tdb=0 fall=1
  meas ac ph_open find tph at=fc_open
  let pm_open_deg = 180 + ph_open

  * FIGURES
  let fc_closed = $fc_closed
  let pm_closed_deg = $pm_closed
  let settled = $settled
  let found = 1
  if settled > 2e-3
    echo no figure: VREF is not settled to VREFC
    let found = 0
  end
  if fc_closed < 0 or fc_open < 0
    echo no figure: the unity-gain crossing of the test buffer was not found
    let found = 0
  end
  if found > 0
    print pm_closed_deg
    print pm_open_deg
    let pm_deg = pm_open_deg
    if pm_closed_deg < pm_open_deg
      let pm_deg = pm_closed_deg
    end
    print pm_deg
    echo unity-gain crossing $&fc_closed Hz closed, $&fc_open Hz open
  end

end

* PRECHARGE FOLLOWER
op
ac dec 40 10m 100meg
let arm_p = v(xpc.arm)[0]
let en_p = v(xpc.xpre.ef)[0]
let hp = v(xpc.xpre.fout)/v(vrefc_p)
let tp = hp/(1 - hp)
let tpdb = db(tp)
let tpph = 180/pi*cph(tp)
let fc_pre = -1
let ph_pre = 0
meas ac fc_pre when tpdb=0 fall=1
meas ac ph_pre find tpph at=fc_pre
if arm_p > 0.1
  echo no figure: the precharge core is not in its conducting state
elseif fc_pre < 0
  echo no figure: the unity-gain crossing of the precharge follower was not found
else
  let precharge_pm_deg = 180 + ph_pre
  print precharge_pm_deg
end
.endc

.end
