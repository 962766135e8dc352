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
* CORE ALONE, FOR ITS SHARE OF THE CURRENT
vddc vddc 0 dc {vdd} pwl(0 0 10u {vdd})
xc vddc 0 vref_c vrefc_c pg_c ng_c wavzero_core
clc vref_c 0 2p
* gate load of the test path on PG, pMOS gates that return to VDD
cpgc pg_c vddc 1p

.control
set num_threads=1
save v(vdda) i(vdda) i(vddb) v(xa.en_buf_h) v(xa.sel_v_h) v(xa.en_imir_h) v(xa.sel_i_h) v(xb.en_buf_h) v(xb.sel_v_h) v(xb.en_imir_h) v(xb.sel_i_h)
save i(vddc)
* The kit's MOS models have no Newton limiting, so a step that diverges at the start-up's kick
* or release ends the run with "timestep too small" (fast, 3.6 V, 70 C at 152 us). The settings
* of the startup bench keep the steps short there, and a run that still stops is made again
* with a shorter limit, each stop printed.
option chgtol=1e-17 trtol=1
tran 1u 1.5m 0 1u
let tlast = time[length(time) - 1]
if tlast < 1.49m
  echo "iq: the transient stopped at $&tlast s with a 1 us step limit"
  tran 1u 1.5m 0 0.7u
  let tlast = time[length(time) - 1]
end
if tlast < 1.49m
  echo "iq: the transient stopped at $&tlast s with a 0.7 us step limit"
  tran 1u 1.5m 0 0.45u
  let tlast = time[length(time) - 1]
end
if tlast < 1.49m
  echo "iq: the transient stopped at $&tlast s with a 0.45 us step limit"
  quit 1
end
meas tran ia avg i(vdda) from=1.4m to=1.5m
meas tran ib avg i(vddb) from=1.4m to=1.5m
meas tran ic avg i(vddc) from=1.4m to=1.5m
let idd_on = -ia * 1e9
let idd_off = -ib * 1e9
let idd = idd_on
if idd_off > idd_on
  let idd = idd_off
end
* SHIFTER OUTPUTS
* At the end of the run, and from the time VDD passes 1 V: below 1 V neither the core nor
* the test path is biased, and the outputs follow the output stages' leakage there.
let t_live = -1
meas tran t_live when v(vdda)=1.0 rise=1
if t_live < 1e-6 or t_live > 10e-6
  echo "iq: no time at which VDD passes 1.0 V"
  quit 1
end
let nend = length(v(xa.en_buf_h)) - 1
let lsmax = 0
let lspeak = 0
foreach node xa.en_buf_h xa.sel_v_h xa.en_imir_h xa.sel_i_h xb.en_buf_h xb.sel_v_h xb.en_imir_h xb.sel_i_h
  let vls = v($node)[nend]
  if vls > lsmax
    let lsmax = vls
  end
  let vpk = -1
  meas tran vpk max v($node) from=$&t_live
  if vpk < 0
    echo "iq: no power-up peak of $node"
    quit 1
  end
  if vpk > lspeak
    let lspeak = vpk
  end
end
echo "idd_na = $&idd"
echo "idd_vddd_on_na = $&idd_on"
echo "idd_vddd_off_na = $&idd_off"
echo "shifter_out_max_v = $&lsmax"
echo "shifter_powerup_max_v = $&lspeak"

* SHARE OF THE CORE
* The drawn core is simulated as its extraction, whose devices carry no
* schematic names, so its branches are not split here.
let core_na = -ic * 1e9
echo "core_na = $&core_na"
.endc
.end
