* Wavzero iq: supply current in normal mode, with VDDD present and with VDDD off
.include $ROOT/spice/wavzero.spice
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib

* the pad's resistors take their substrate from the global sub!
.global sub!
vsub sub! 0 0

* TWO COPIES: A WITH VDDD, B ASLEEP WITH VDDD AT 0 V FROM BEFORE THE VDD RAMP
vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
vddb vddb 0 dc {vdd} pwl(0 0 10u {vdd})
vddda vddda 0 dc {vddd} pwl(0 0 20u 0 30u {vddd})
vdddb vdddb 0 0

* control pins held low by the controller, through its output resistance
ra1 en_buf_a 0 2k
ra2 sel_v_a 0 2k
ra3 en_imir_a 0 2k
ra4 sel_i_a 0 2k
rb1 en_buf_b 0 2k
rb2 sel_v_b 0 2k
rb3 en_imir_b 0 2k
rb4 sel_i_b 0 2k

xa vdda 0 vddda vref_a test_a en_buf_a sel_v_a en_imir_a sel_i_a wavzero
xb vddb 0 vdddb vref_b test_b en_buf_b sel_v_b en_imir_b sel_i_b wavzero
cla vref_a 0 2p
clb vref_b 0 2p
* tester side of the pad left open in normal mode
xpada 0 vddda 0 vdda pad_a test_a sg13g2_IOPadAnalog
xpadb 0 vdddb 0 vddb pad_b test_b sg13g2_IOPadAnalog
cpa pad_a 0 100p
cpb pad_b 0 100p
* start the operating point near the conducting, released state of both cores
.nodeset v(xa.xcore.arm)=0 v(vref_a)=0.85 v(xa.xcore.vrefc)=0.85 v(xa.pg)={vdd-0.75} v(xa.ng)=0.6
+ v(xa.xcore.xstack.a)=0.62 v(xa.xcore.xstack.b)=0.75 v(xa.xcore.xstack.s1)=0.12 v(xa.xcore.xstack.s2)=0.22
+ v(xa.xcore.xloop.sr)=0.065 v(xa.xcore.xpre.tmr)={vdd} v(xa.xcore.xpre.en)=0 v(xa.xcore.xpre.enb)={vdd}
.nodeset v(xb.xcore.arm)=0 v(vref_b)=0.85 v(xb.xcore.vrefc)=0.85 v(xb.pg)={vdd-0.75} v(xb.ng)=0.6
+ v(xb.xcore.xstack.a)=0.62 v(xb.xcore.xstack.b)=0.75 v(xb.xcore.xstack.s1)=0.12 v(xb.xcore.xstack.s2)=0.22
+ v(xb.xcore.xloop.sr)=0.065 v(xb.xcore.xpre.tmr)={vdd} v(xb.xcore.xpre.en)=0 v(xb.xcore.xpre.enb)={vdd}

.control
set num_threads=1
save i(vdda) i(vddb) v(xa.en_buf_h) v(xa.sel_v_h) v(xa.en_imir_h) v(xa.sel_i_h) v(xb.en_buf_h) v(xb.sel_v_h) v(xb.en_imir_h) v(xb.sel_i_h)
save @n.xa.xcore.xloop.xmp1a.nsg13_hv_pmos[ids] @n.xa.xcore.xloop.xmp2a.nsg13_hv_pmos[ids]
save @n.xa.xcore.xstack.xmp4a1.nsg13_hv_pmos[ids] @n.xa.xcore.xstack.xmp4b1.nsg13_hv_pmos[ids] @n.xa.xcore.xstack.xmp6a1.nsg13_hv_pmos[ids] @n.xa.xcore.xstack.xmp6b1.nsg13_hv_pmos[ids] @n.xa.xcore.xstack.xmp7a1.nsg13_hv_pmos[ids] @n.xa.xcore.xstack.xmp7b1.nsg13_hv_pmos[ids] @n.xa.xcore.xstack.xmc3.nsg13_hv_nmos[ids] @n.xa.xcore.xstack.xmc5.nsg13_hv_nmos[ids]
save @n.xa.xcore.xstart.xmleak.nsg13_hv_pmos[ids]
save @n.xa.xcore.xpre.xmtc.nsg13_hv_pmos[ids] @n.xa.xcore.xpre.xmi1p.nsg13_hv_pmos[ids] @n.xa.xcore.xpre.xmi2p.nsg13_hv_pmos[ids] @n.xa.xcore.xpre.xmi3p.nsg13_hv_pmos[ids] @n.xa.xcore.xpre.xmpl1.nsg13_hv_pmos[ids] @n.xa.xcore.xpre.xmpl2.nsg13_hv_pmos[ids] @n.xa.xcore.xpre.xmoff1.nsg13_hv_pmos[ids] @n.xa.xcore.xpre.xmoff2.nsg13_hv_pmos[ids]
tran 1u 1.5m
meas tran ia avg i(vdda) from=1.4m to=1.5m
meas tran ib avg i(vddb) from=1.4m to=1.5m
let idd_on = -ia * 1e9
let idd_off = -ib * 1e9
let idd = idd_on
if idd_off > idd_on
  let idd = idd_off
end
let nend = length(v(xa.en_buf_h)) - 1
let lsmax = 0
foreach node xa.en_buf_h xa.sel_v_h xa.en_imir_h xa.sel_i_h xb.en_buf_h xb.sel_v_h xb.en_imir_h xb.sel_i_h
  let vls = v($node)[nend]
  if vls > lsmax
    let lsmax = vls
  end
end
echo "idd_na = $&idd"
echo "idd_vddd_on_na = $&idd_on"
echo "idd_vddd_off_na = $&idd_off"
echo "shifter_out_max_v = $&lsmax"

* BRANCH CURRENTS OF COPY A, FROM ITS DEVICES ON VDD, OVER THE SAME WINDOW
let i_loop = abs(@n.xa.xcore.xloop.xmp1a.nsg13_hv_pmos[ids]) + abs(@n.xa.xcore.xloop.xmp2a.nsg13_hv_pmos[ids])
meas tran a_loop avg i_loop from=1.4m to=1.5m
let loop_na = a_loop * 1e9
echo "loop_na = $&loop_na"
let i_stack = abs(@n.xa.xcore.xstack.xmp4a1.nsg13_hv_pmos[ids]) + abs(@n.xa.xcore.xstack.xmp4b1.nsg13_hv_pmos[ids]) + abs(@n.xa.xcore.xstack.xmp6a1.nsg13_hv_pmos[ids]) + abs(@n.xa.xcore.xstack.xmp6b1.nsg13_hv_pmos[ids]) + abs(@n.xa.xcore.xstack.xmp7a1.nsg13_hv_pmos[ids]) + abs(@n.xa.xcore.xstack.xmp7b1.nsg13_hv_pmos[ids]) + abs(@n.xa.xcore.xstack.xmc3.nsg13_hv_nmos[ids]) + abs(@n.xa.xcore.xstack.xmc5.nsg13_hv_nmos[ids])
meas tran a_stack avg i_stack from=1.4m to=1.5m
let stack_na = a_stack * 1e9
echo "stack_na = $&stack_na"
let i_startup = abs(@n.xa.xcore.xstart.xmleak.nsg13_hv_pmos[ids])
meas tran a_startup avg i_startup from=1.4m to=1.5m
let startup_na = a_startup * 1e9
echo "startup_na = $&startup_na"
let i_precharge = abs(@n.xa.xcore.xpre.xmtc.nsg13_hv_pmos[ids]) + abs(@n.xa.xcore.xpre.xmi1p.nsg13_hv_pmos[ids]) + abs(@n.xa.xcore.xpre.xmi2p.nsg13_hv_pmos[ids]) + abs(@n.xa.xcore.xpre.xmi3p.nsg13_hv_pmos[ids]) + abs(@n.xa.xcore.xpre.xmpl1.nsg13_hv_pmos[ids]) + abs(@n.xa.xcore.xpre.xmpl2.nsg13_hv_pmos[ids]) + abs(@n.xa.xcore.xpre.xmoff1.nsg13_hv_pmos[ids]) + abs(@n.xa.xcore.xpre.xmoff2.nsg13_hv_pmos[ids])
meas tran a_precharge avg i_precharge from=1.4m to=1.5m
let precharge_na = a_precharge * 1e9
echo "precharge_na = $&precharge_na"
let rest_na = idd_on - loop_na - stack_na - startup_na - precharge_na
echo "test_path_and_shifters_na = $&rest_na"
.endc
.end
