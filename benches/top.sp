Wavzero top level with the test-mode controller in d_cosim: late VDDD, power-up, both test modes and back

.include $ROOT/spice/wavzero.spice
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi

* SUPPLIES
* VDDD comes 300 us after VDD, with RST_N high and no clock, before the controller has ever been reset.
vdd vdd 0 pwl(0 0 10u {vdd})
viddq vdd vdd_dut 0
vddd vddd 0 pwl(0 0 300u 0 310u {vddd})

* CIRCUIT
xdut vdd_dut 0 vddd vref test en_buf sel_v en_imir sel_i wavzero
cvref vref 0 2p

* TEST PAD AND TESTER
* The pad's resistors take their substrate from the global sub!.
.global sub!
vsub sub! 0 0
xpad 0 vddd 0 vdd pad test sg13g2_IOPadAnalog
cpad pad 0 100p

* The pin starts at 0.5 V. The kit's model of the pad's secondary diode steps its current and
* charge at about 78 mV of reverse bias, and a pin charged through that point by the voltage gate
* stops the transient with "timestep too small". The pad itself is left as the kit has it.
.ic v(pad)=0.5 v(test)=0.5

* The tester forces TEST to 1.0 V from 2 us after the change to TM = 10, once the voltage gate
* is open. Its relay is a conductance that ramps over 1 us, because an ideal switch that closes
* onto the pad stops the transient.
vrelay relay 0 pwl(0 0 {t_imir+2u} 0 {t_imir+3u} 1)
brelay pad force i = (v(pad) - v(force)) * v(relay) * 1
rforce force forcing 1k
vforce forcing 0 1.0

* LOOP CURRENT PROBE
* PG is a port of wavzero_core, so its flattened name is that of the wavzero level.
xprobe probe xdut.pg vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
vprobe probe probe_bias 0
vprobe_bias probe_bias 0 pwl(0 0 10u 1.0)

* TEST SEQUENCE
* The tester enters TM = 01 once VREF has settled from power-up, then TM = 10, then 00. It waits
* 37500 cycles of 50 MHz in each mode before it reads, which covers BREAK and SETTLE and the
* recovery of VREF from what the mode change couples into it.
.param t_vref=2500u wait=750u t_imir={t_vref+wait} t_back={t_imir+wait} t_end={t_back+wait}
.csparam t_vref={t_vref}
.csparam t_imir={t_imir}
.csparam t_back={t_back}
.csparam t_end={t_end}

* TESTER CLOCK
* A 50 MHz digital oscillator, gated by the tester's analog clock enable into three bursts of
* 5700 cycles, each enough for one mode change. Analog clock edges cost about 20 time points a
* cycle, while the digital clock adds none. The enable changes 5 ns after a clock edge.
.model tester_osc d_osc(cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n)
vosc_ctl osc_ctl 0 0
aosc osc_ctl clk_free tester_osc
.param lead=0.985u burst=114u
vclk_en clk_en_src 0 pwl(0 0
+ {t_vref-lead} 0 {t_vref-lead+2n} {vddd} {t_vref-lead+burst} {vddd} {t_vref-lead+burst+2n} 0
+ {t_imir-lead} 0 {t_imir-lead+2n} {vddd} {t_imir-lead+burst} {vddd} {t_imir-lead+burst+2n} 0
+ {t_back-lead} 0 {t_back-lead+2n} {vddd} {t_back-lead+burst} {vddd} {t_back-lead+burst+2n} 0)
rclk_en clk_en_src clk_en 50
cclk_en clk_en 0 1p
.model clock_gate d_and(rise_delay=0.5n fall_delay=0.5n)
aclk_gate [clk_free clk_en_d] clk_d clock_gate

* RESET AND MODE PINS
* RST_N follows VDDD, is asserted 6 us before TM = 01 and released against the clock.
vrst rst_src 0 pwl(0 0 300u 0 310u {vddd} {t_vref-6u} {vddd} {t_vref-5.998u} 0
+ {t_vref-0.7u} 0 {t_vref-0.698u} {vddd})
rrst rst_src rst_n 50
crst rst_n 0 1p
vtm1 tm1_src 0 pwl(0 0 {t_imir} 0 {t_imir+2n} {vddd} {t_back} {vddd} {t_back+2n} 0)
vtm0 tm0_src 0 pwl(0 0 {t_vref} 0 {t_vref+2n} {vddd} {t_imir} {vddd} {t_imir+2n} 0)
rtm1 tm1_src tm1 50
rtm0 tm0_src tm0 50
ctm1 tm1 0 1p
ctm0 tm0 0 1p

* CONTROLLER
* One threshold without an unknown band: a 0-x-1 input edge is two rising edges in Verilog.
.model ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.2n fall_delay=0.2n
actrl_in [clk_en rst_n tm1 tm0] [clk_en_d rst_n_d tm1_d tm0_d] ctrl_in
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/wavzero_ctrl.vvp"] delay=1.5n
actrl [clk_d rst_n_d tm1_d tm0_d] [en_buf_d sel_v_d en_imir_d sel_i_d] ctrl
.model ctrl_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=5n t_fall=5n
actrl_out [en_buf_d sel_v_d en_imir_d sel_i_d] [en_buf_u sel_v_u en_imir_u sel_i_u] ctrl_out

* Output drivers on VDDD with the source resistance of a small standard cell. Edges of 1 ns
* that start inside a long analog step stop the transient (timestep too small), so they take 5 ns.
ben_buf en_buf_drv 0 v = v(vddd) * v(en_buf_u)
bsel_v sel_v_drv 0 v = v(vddd) * v(sel_v_u)
ben_imir en_imir_drv 0 v = v(vddd) * v(en_imir_u)
bsel_i sel_i_drv 0 v = v(vddd) * v(sel_i_u)
ren_buf en_buf_drv en_buf 2k
rsel_v sel_v_drv sel_v 2k
ren_imir en_imir_drv en_imir 2k
rsel_i sel_i_drv sel_i 2k
cen_buf en_buf 0 5f
csel_v sel_v 0 5f
cen_imir en_imir 0 5f
csel_i sel_i 0 5f

* The extracted core's matrix factors about four times faster in KLU than in the default
* Sparse 1.3, with the same figures to the last digit printed (slow, 1.8 V: 386 s against 98 s).
* KLU refactors each Newton step on a pivot order kept from its last full factorization. With
* ngspice's default pivrel of 1e-3 that order broke down at the first short step after the quiet
* stretch before TM = 01, and every run stopped there with "timestep too small", so pivots must
* be at least a tenth of their column.
.option klu pivrel=0.1

.control
set num_threads=1
* d_cosim cuts an analog step at each controller edge, and at reltol 1e-5 a rejected cut step
* sends ngspice back behind Icarus (time reversal).
option reltol=1e-4
save vdd vref test viddq#branch vforce#branch vprobe#branch
tran 1u $&t_end 0 0.2u
rusage tranpoints accept rejected traniter trantime

* A failed measure keeps the value it had, so each starts from a mark that is tested.
let mark = -1e30
set measures = ( idd_late vdd_end vref_normal vref_buffered test_buffered vref_copy itest_copy ip vref_end itest_normal )
foreach m $measures
  let $m = mark
end

let before_vref = t_vref - 20u
let before_imir = t_imir - 20u
let before_back = t_back - 20u
let before_end = t_end - 20u
meas tran idd_late avg i(viddq) from=1000u to=1090u
meas tran vdd_end avg v(vdd) from=$&before_end to=$&t_end
meas tran vref_normal avg v(vref) from=$&before_vref to=$&t_vref
meas tran vref_buffered avg v(vref) from=$&before_imir to=$&t_imir
meas tran test_buffered avg v(test) from=$&before_imir to=$&t_imir
meas tran vref_copy avg v(vref) from=$&before_back to=$&t_back
meas tran itest_copy avg i(vforce) from=$&before_back to=$&t_back
meas tran ip avg i(vprobe) from=$&before_back to=$&t_back
meas tran vref_end avg v(vref) from=$&before_end to=$&t_end
meas tran itest_normal avg i(vforce) from=$&before_end to=$&t_end

* An aborted transient leaves measures over a short record that read 0, so its end is checked.
let failed = 0
let t_last = time[length(time) - 1]
if t_last < t_end - 1n
  echo "top: the transient ended early"
  let failed = 1
end
foreach m $measures
  if $m = mark
    echo "top: measure $m failed"
    let failed = 1
  end
end
if failed = 1
  echo "top: no figures"
  quit 1
end
if ip < 1n
  echo "top: the loop current probe reads under 1 nA"
  quit 1
end

* The copy sinks its current from the pin, so the tester supplies more at TM = 10.
let idd_vddd_late_na = idd_late * 1e9
let copy_ratio = (itest_normal - itest_copy) / ip
let vref_v = vref_end

* VREF at the end of each mode's wait against VREF just before that mode, the worst of three
let shift_vref = (vref_buffered - vref_normal) * 1e3
let shift_imir = (vref_copy - vref_buffered) * 1e3
let shift_back = (vref_end - vref_copy) * 1e3
let vref_mode_shift_mv = shift_vref
if abs(shift_imir) > abs(vref_mode_shift_mv)
  let vref_mode_shift_mv = shift_imir
end
if abs(shift_back) > abs(vref_mode_shift_mv)
  let vref_mode_shift_mv = shift_back
end
let test_read_error_mv = (test_buffered - vref_normal) * 1e3

echo "vref_v = $&vref_v"
echo "vref_mode_shift_mv = $&vref_mode_shift_mv"
echo "copy_ratio = $&copy_ratio"
echo "idd_vddd_late_na = $&idd_vddd_late_na"
* The buffer's input pair runs out of range under 2.5 V.
if vdd_end >= 2.5
  echo "test_read_error_mv = $&test_read_error_mv"
end
echo "shifts in mV: to TM 01 $&shift_vref, to TM 10 $&shift_imir, back to 00 $&shift_back"
.endc

.end
