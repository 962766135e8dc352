Wavzero shifter: VDDD falls in buffered-VREF test mode, every shifter output must go off

.include $ROOT/spice/wavzero.spice

.param t_on=1.2m t_fall=1.5m t_end=1.55m
.csparam t_fall_s={t_fall} t_end_s={t_end} t_check_s={t_fall-10u}

* SUPPLIES
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 50u 0 60u {vddd} {t_fall} {vddd} {t_fall+1u} 0)

* CONTROLLER OUTPUTS AT TM = 01
* A VDDD-domain driver high falls with VDDD, so both inputs follow its waveform.
ven_buf en_buf_d 0 pwl(0 0 {t_on} 0 {t_on+20n} {vddd} {t_fall} {vddd} {t_fall+1u} 0)
vsel_v sel_v_d 0 pwl(0 0 {t_on} 0 {t_on+20n} {vddd} {t_fall} {vddd} {t_fall+1u} 0)
r1 en_buf_d en_buf 2k
r2 sel_v_d sel_v 2k
r3 en_imir 0 2k
r4 sel_i 0 2k

xwz vdd 0 vddd vref test en_buf sel_v en_imir sel_i wavzero
cvref vref 0 2p
* pin load of the pad, held by nothing
ctest test 0 100p

.control
set num_threads=1
save v(xwz.en_buf_h) v(xwz.sel_v_h) v(xwz.en_imir_h) v(xwz.sel_i_h) v(vdd)
* The core's start inside this run stalls like the startup bench's without its step settings
* (fast at 157 us, "timestep too small"), so it uses them, with the same retries.
option chgtol=1e-17 trtol=1
tran 1u $&t_end_s 0 1u
let tlast = time[length(time) - 1]
if tlast < t_end_s - 1u
  echo "shifter: the transient stopped at $&tlast s with a 1 us step limit"
  tran 1u $&t_end_s 0 0.7u
  let tlast = time[length(time) - 1]
end
if tlast < t_end_s - 1u
  echo "shifter: the transient stopped at $&tlast s with a 0.7 us step limit"
  tran 1u $&t_end_s 0 0.45u
  let tlast = time[length(time) - 1]
end
if tlast < t_end_s - 1u
  echo "shifter: the transient stopped at $&tlast s with a 0.45 us step limit"
  quit 1
end
let t_fall = t_fall_s
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let threshold = 0.1 * vdd_end

* BEFORE THE FALL
meas tran buf_on find v(xwz.en_buf_h) at=$&t_check_s
meas tran selv_on find v(xwz.sel_v_h) at=$&t_check_s
let high = 0.9 * vdd_end
if buf_on < high
  echo "shifter: EN_BUF never came on ($&buf_on V)"
  quit 1
end
if selv_on < high
  echo "shifter: SEL_V never came on ($&selv_on V)"
  quit 1
end

* LAST FALL OF ANY OUTPUT THROUGH 10% OF VDD
let last_high = 0
foreach node xwz.en_buf_h xwz.sel_v_h xwz.en_imir_h xwz.sel_i_h
  meas tran v_before find v($node) at=$&t_check_s
  if v_before > threshold
    let t_node = -1
    meas tran t_node when v($node)=$&threshold fall=last from=$&t_fall
    if t_node < 0
      echo "shifter: $node never falls through $&threshold V"
      quit 1
    end
    if t_node > last_high
      let last_high = t_node
    end
  end
  let v_end = v($node)[length(time) - 1]
  if v_end > threshold
    echo "shifter: $node is still at $&v_end V at the end"
    quit 1
  end
end
let off_us = 0
if last_high > t_fall
  let off_us = (last_high - t_fall) * 1e6
end
echo "shifter_off_us = $&off_us"
.endc
.end
