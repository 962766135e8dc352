# Design notes

Each entry is a failure met while designing, with its cause and fix. Figures name the run that made them.

## Core

- **Operating point in the zero state.** The first loop and stack, simulated without a start-up, gave an
  operating point near VREFC = 40 mV with a loop current of a few pA. Cause: the beta multiplier has a
  second, non-conducting solution. Fix: the start-up cell, and a `.nodeset` of ARM in every bench that
  begins with an operating point, so the solver starts with the kick on.
- **First stack gave VREFC of 0.64 V.** The pairs were sized with the current ratios of the reference
  paper, so the PTAT term was too small. Fix: M4, M6, M7 at 2 IP and M3, M5 at IP, then a sweep of the
  widths at the fast corner (fixed-point search of the open loop over 0, 35, 70 C).
- **Zero TC lands near 0.8 V.** With the stack in weak inversion the zero-TC point of this device is about
  0.79 V, which at ff and 70 C fell under the 0.75 V floor of the function row. Fix: M4 narrowed to
  W = 1 um so that it runs in moderate inversion, which lifts the zero-TC VREF to 0.80 V at ff
  (0.84 V at tt) for a box TC of 39 ppm/C at tt (tc bench, tt, 2.5 V).
- **Temperature sweep jumped states.** `.dc temp` landed on a non-converged point at a few temperatures,
  where ngspice silently fell back to a transient operating point. Cause: the disabled precharge follower
  left D1, FOUT and the tail floating. Fix: MOFF1 to MOFF3 tie them to the rails when the follower is off.
- **3.2 uA in normal mode.** The first MOFF2 pulled the follower's tail to VSS while MOFF1 held D1 at VDD,
  so MIN1, with VREFC on its gate, conducted 3 uA from VDD (iq bench, tt). Fix: MOFF2 is a pMOS that pulls
  the tail up to VDD, which turns both input devices off. idd_na is now 138 nA at tt.
- **Operating points still failed at some corners.** With the rails tied, `.dc` and `.op` still fell back to
  a transient operating point at slow (line, noise, startup) or fast (tc), which our own checks caught: the
  benches fail when ARM or the follower's EN is not low in the operating point. A global rshunt fixed one
  corner and broke another. Fix: every bench that starts with an operating point gives `.nodeset` values of
  the conducting, released state on twelve nodes of the core.
- **Level-shifter outputs shorted to their inputs.** The first wavzero.spice named the VDD-domain
  enable en_buf next to the port EN_BUF. SPICE names are case-insensitive, so each shifter's output was
  wired to its own input. Fix: the VDD-domain nets carry an _h suffix.
- **Pad substrate floating.** The kit's analog pad puts its rppd bodies on a node sub! that is local to each
  subcircuit unless declared global, and the operating point drifted. Fix: every bench with the pad
  declares `.global sub!` and ties it to VSS.
- **Line sensitivity 3050 ppm/V.** M3 and M5 had their drains on VDD, so their drain-induced barrier
  lowering moved VREF by 1.8 mV over the supply range. Fix: nMOS cascodes MC3 (gate on B) and MC5 (gate
  on VREFC), which took the line figure to 1934 ppm/V at tt (line bench). A self-cascode of every pMOS
  unit gave only 1700 ppm/V in a scratch run and was not kept. The 1000 ppm/V goal of the plan is not met.
- **Early precharge release.** The timer charged from PG while the start-up kick over-drove the loop and
  released the follower 15 us after the ramp, with VREF still 0.3 V high. The filter then took 1.05 ms
  to settle (startup bench, tt, 0 C, 10 us ramp). Fix: a weaker kick (MINJ 0.3/10 um), a 0.5 pF CC and a
  quarter-size MSINK, so that ARM holds the timer through the kick. Settling is now 440 to 560 us at all
  three corners.
- **Zero-state operating point at slow, 0 C, 1.8 V.** The startup bench failed at slow and cold because
  its operating point found the zero state (VREF about 2 mV) while the transient started correctly. The
  check on the transient's end against the operating point caught it. Cause: at 0 C the leakage pull-up
  MLEAK is weaker than the solver's gmin. Fix: the `.nodeset` of ARM in the bench.
- **Top transient stops at the gate closing.** At tt and fast the top bench stopped with "timestep too
  small" at 1216 us, where SEL_V closes the gate between the test buffer and the discharged 100 pF pad.
  Scratch runs narrowed it down to the kit's model of the pad's secondary diode (dantenna): removing tt,
  bv or rs from a copy of that model let it pass. The design review of the first landing (finding F1)
  traced it to a step of that model's current and charge at about 78 mV of reverse bias, which the pin
  crossed as the gate charged it. At fast the same event showed up as a time-reversal error in the Icarus
  shim. Fix: the pad stays the kit's; the top bench starts the pin at 0.5 V, above the step, with an
  `.ic` and a comment on why, and runs at reltol 1e-4 (that bench only). The bench now ends at every
  corner (top bench, tt, slow and fast).
- **Test-buffer output off target with the gate open.** 100 us after EN_BUF, with SEL_V still open, the
  buffer output sat at 1.26 V against a VREF of 0.886 V (internal node d2 at 19 mV, top bench scratch run
  at tt). Closing the gate then pulled TEST hard and VREF dipped about 7 mV. Cause (finding F2): while
  off, the buffer's output pull-up held OUT at VDD, and its mirror node D2 floated, so the loop started
  each enable from far off. Fix: MOU holds OUT at VSS and MDO holds D2 low while the buffer is off. The
  buffer now comes within 1 mV of VREF about 50 us after EN_BUF, long before the gate closes (top bench
  scratch run at slow). MDO also fixed an operating point that failed at slow and 3.6 V.
- **Test modes disturbed the core.** Enabling the test buffer lifted VREF by 48 mV, disabling it dropped
  VREF by 46 mV, and enabling the copy dropped IP from 13.5 to 1.1 nA (finding F3). Causes: the buffer's
  input pair had its well on the switched tail, so the well's junction charge kicked VREF at each enable;
  its tail and bias were eight and four long units on PG, whose gate charge kicked PG; and the copy was
  a pMOS mirror on PG, whose switched gates loaded PG with its ten units' gate charge. Fixes: the input
  pair's well is on VDD; the tail is one short device of 6 IP and the bias one of 3.7 IP (buffered-mode
  operating point, testbus bench at tt), so PG sees far less gate area; the copy is now ten M1 units
  whose gates stay on the core's NG port, so that no gate switches, and it sinks its current from TEST.
  The worst shift of VREF over a mode's wait is now -0.31 mV at tt and the test-bus reading is 0.14 mV
  from VREF (top bench, tt, 3.0 V).
- **Test modes need a longer wait than SETTLE.** The copy's drains still swing by the pin voltage when
  SEL_I closes and opens, and their gate-drain charge kicks NG by about 8 mV, which the loop's diode M1
  at 13 nA takes time to absorb. At tt VREFC dips 17 mV and VREF 1.8 mV when SEL_I closes, and VREFC
  rises 18 mV and VREF 1.2 mV when it opens; VREF is within 0.1 mV of its value at the end of each wait
  from 530 to 640 us after each mode change (waveform of the top bench's deck, tt, 3.0 V, run by hand
  with its nodes written out). Fix: the tester waits 37500 cycles of 50 MHz (750 us) in each mode before
  it reads; SETTLE in the controller is unchanged, as it only orders the switches. Not fixed at the
  cause: a cascode that held the copy's drains still would need a bias of its own.
- **Test-bus bench read the copy from a floating pad.** With the copy sinking current, the tester must hold
  the pin in normal mode too, or the pin's leakage offsets the difference. Fix: the testbus bench holds
  the pad at 1.0 V through 100 ohm for the normal-mode and copy operating points, and reads the buffered
  VREF through 1 Gohm.
- **Buffered-mode operating point failed at tt.** After the buffer's repairs, 2 of the 60 mismatch
  runs at tt (2.5 V sample 15, 3.6 V sample 1) lost their buffered-mode operating point: Newton,
  gmin and source stepping failed from the guess of the off buffer, and the fallback transient stopped
  where the pad's diode model steps (whole `signoff run`, testbus). Fix: the testbus bench's `.nodeset`
  also starts the buffer's nodes and the pin near the enabled state. All 30 samples now give a figure
  at tt and fast at both supplies (testbus bench, 30 samples, each corner). At slow and 3.6 V, 8 of 30
  samples still reach one mode's operating point only through the fallback (finding F7). Scratch runs
  over those samples with other solver settings (vntol 1 uV or 10 uV, gmin 1e-15, rshunt 1e12 or 1e14,
  itl1 2000, pivtol) moved the failures between samples without removing them, so none was kept.
- **pMOS length beyond the model range.** The pMOS units were 20 um long, while the kit states model
  validity up to 10 um (finding F5). Fix: each unit of the loop and the stack is two 10 um devices in
  series, and MC5 (20 um wide) has two fingers. The TC moved from 40.4 to 40.2 ppm/C at tt, 47.3 to
  47.1 at fast and stayed at 34.3 at slow, and the line figure at tt went from 1937 to 1868 ppm/V
  (tc and line benches, `signoff sim`, schematic), so the TC needed no re-centring. `make range`
  checks every hv MOS of the built netlists against the stated range.

## Threshold extraction

The technique's VTH0 is that of its subthreshold law, not the maximum-gm threshold. The first vth0 bench
used the maximum-gm extrapolation and read 1.138 V at tt, 297 mV above VREF at every corner (finding F8).
The bench now fits ln ID against VGS in weak inversion for eta, with ID divided by 1 - exp(-VDS/VT), and
takes VTH where the line reaches K mu Cox (eta - 1) VT^2, with K mu Cox from the largest gm of the same
50 mV sweep. Over 0 to 70 C eta rises from 1.369 to 1.412 at tt, and VTH0 reads 0.846 V with kappa
1.11 mV/K, against 1.138 V and 1.51 mV/K from the maximum gm (vth0 bench, tt, schematic). VREF sits
-4.4, -10.4 and +0.1 mV from it at tt, slow and fast, within the stretch row's 15 mV.

## Mismatch of the TC

30 samples at tt, seed 3 (`make tc_30`, schematic, before the repairs of the start-up and the test
path, which leave the core's operating point alone): TC mean 44.5 ppm/C, sigma 10.9, mean plus 3 sigma
77.2 ppm/C, largest 66.2; VREF mean 0.8401 V, sigma 17.0 mV. The stretch TC of 60 ppm/C at typical holds
for the nominal device only, and every sample stays under the specification's 150 ppm/C.

## Layout

The core is drawn by layout/wavzero_core.tcl with the kit's Magic generators, and `make layout` writes
build/layout/wavzero_core.gds and the picture doc/wavzero_core_layout.png. Every pin rises in metal2 to
a metal3 bus of its net over its row, and metal4 trunks join the rows. The filter's eight 28.85 um
capacitors stand in two rows of four over the rhigh meander, on one VSS sheet of metal5, and their top
plates are joined in TopMetal2. The area is 18083 um2 with 1219 fF of wiring capacitance, and the core's
own configuration passes DRC (the kit's KLayout deck), LVS and core_tc at 40.2, 34.3 and 47.0 ppm/C at
tt, slow and fast, with the planted fault caught by LVS (`signoff run signoff/wavzero_core.toml -j 2`).
Magic's own DRC, in its full style, finds no error, and any error fails `make layout`.

- **Capacitors clamped to 30 um.** Magic's cap_cmim generator clamps w and l to its own wmax and lmax
  of 30 um, so the first filter's 57.7 um devices came out as 30 um squares until the script passed
  larger limits. The eight 28.85 um devices are under the clamp and need no override.
- **Finger width.** Called from a script, Magic's MOS generator takes w per finger (only its SPICE
  import divides w by nf), so w = 20 with nf = 2 drew two 20 um fingers. Fix: MC5 is drawn with w = 10
  and nf = 2.
- **Metal1 at short devices.** The first KLayout run found 14 M1.d and 60 M1.b errors. Each gate strip
  of a 0.5 um device is 0.46 by 0.16 um, under the 0.09 um2 of M1.d, and a 0.16 um tab between a via and
  a diffusion strip left 0.12 um notches. Fix: both gate strips of such a device are widened outward,
  and a tab is as tall as its via wherever the device is wide enough.
- **Latch-up ties.** With substrate ties at the left edge only, LU.b (every nMOS diffusion within 20 um
  of a tie) failed at 57 places. Fix: a tie on each nMOS row's VSS bus every 25 um.
- **NWell around the taps.** NW.e1 wants 0.62 um of NWell around an n-tap under ThickGateOx, and the
  first taps had 0.4 to 0.6 um. Fix: 0.8 um.
- **Magic's own DRC.** Magic's deck wants the metal of both layers drawn around each via, and counted
  3543 errors while the vias were painted as 0.3 um contacts that carry their own metal. Fix: 0.3 um
  metal pads with 0.2 um vias, which give the same GDS. A Via4 under the kick capacitor's MIM (MIM.i)
  was moved out.
- **Slots over the filter.** Over each of the two 57.7 um MIMs of the first filter, TopMetal1 was wider
  than the 30 um that Magic allows without slots (Slt.c). The filter is now eight 28.85 um devices, whose
  top plates are 28.45 um wide, at a pitch of 30.1 um so that neighbouring plates keep the 1.64 um of
  TM1.b.
- **TopMetal1 leaving a top plate.** Magic flagged MIM.e (TopMetal1 within 0.6 um of a MIM) wherever a
  TopMetal1 strap left a top plate across the MIM's rim, on the filter, timer and kick capacitors alike.
  Its deck means to exempt metal joined to the plate, but in a test of two capacitors joined by one strap
  and nothing else both rims were still flagged, with the capacitors as subcells and flattened alike. Fix: every top plate is
  taken up through a TopVia2 inside the plate, joined in TopMetal2, and brought down through TopVia2 and
  TopVia1 at least 1.64 um from the plate. The VREF trunk moved to x = 124 um for this.
- **GDS after Magic's DRC.** Written after a check in Magic's full DRC style, the GDS lost the pSD of
  every rhigh, which the make step caught (no rhigh body with its implant). Fix: the script writes the
  GDS before its DRC.
- **Stale core netlist.** Removing the wire loads from the five leaf schematics did not renetlist
  build/xschem/wavzero_core.spice, since its rule depends on wavzero_core.sch alone, and LVS would have
  met the old loads as ideal capacitors. A clean build/xschem renetlisted it, and the core's
  netlist now also depends on every leaf schematic and symbol.
- **Whole-circuit benches on the extraction.** With the core's layout key in signoff/wavzero.toml, tc
  and startup ran on the extraction at tt at once (tc_ppm 40.2, startup 794 us and brown-out recovery
  859 us at 0 C with the 10 us ramp, `signoff sim` of each on the eight-capacitor filter). The iq,
  stability and testbus benches stopped with ".nodeset syntax error" until their core nets took the
  extraction's names (see the benches on the extracted core below).

## Level shifters

- **Latches held a test mode without VDDD.** The shifters were cross-coupled latches with a fail-safe
  detector that a 100 um pMOS charged from about 0.6 nA, far too slowly for a short dip of VDDD (finding
  F6), and both the detector's devices were past the model's range. Fix: each shifter is now static. Its
  input nMOS pulls a node that a pMOS of two loop units (2 um by 10 um on PG) pulls up, and two inverters
  and the current-limited output stages follow it. An input that falls with VDDD lets the node rise, so
  the outputs go off without any detector, and in normal mode the node sits at VDD and draws no current.
  The shifter bench lets VDDD fall over 1 us in buffered-VREF mode and reads 0.86, 0.71 and 0.97 us to
  every output under 10% of VDD at tt, slow and fast (`signoff sim`, shifter bench, drawn core).
- **The shifter bench first read a core still starting up.** With VDDD falling at 400 us, the core at
  fast had not settled, PG sat at 3.15 V, and a first pull-up of 0.4 um by 10 um carried 0.42 nA and
  read 18 us. Widening the pull-up to 2 um moved that only to 5.3 us, which showed that the core, not
  the pull-up, was the cause. The bench now changes mode at 1.2 ms and lets VDDD fall at 1.5 ms; with
  the core settled, even a 0.3 um pull-up reads 1.5 and 1.8 us at tt and fast. The 2 um device of the
  loop's width was kept.
- **Mismatch samples without a figure.** At slow and 3.6 V, 8 of 30 testbus samples reached one mode's
  operating point only through ngspice's transient fallback (finding F7). A bisection outside CI, with
  one part of the circuit at a time replaced by fixed levels, cleared every sample only when the four
  shifters were replaced: the latches have two DC states each. With the static shifters all 30 samples
  give a figure there (testbus bench, slow, 3.6 V, `signoff sim` with 30 samples, drawn core:
  mean plus 3 sigma 1.67 mV, largest sample error 1.14 mV).

- **Outputs high while VDD ramps.** With VDDD absent and PG not yet biased, the pull-up on PG is off
  and nothing holds the shifter's input node, so it stays near VSS while VDD ramps and every output
  follows VDD. A run by hand of the iq bench at tt read 1.29 V on every output for about 3 us of the
  10 us ramp, and 0.72 V for 135 us of a 1 ms ramp, enough to enable the test buffer and close the test
  gates while the core starts. Fix: a 20 fF MIM capacitor from VDD to that node, so it rides up with
  VDD and the outputs stay low until PG takes over. The iq bench now prints the highest output from the
  time VDD passes 1.0 V (project row shifter_powerup, at most 0.1 V): 1.6 mV at slow and 2.3 mV at tt
  (`signoff sim` of iq, slow, and the run by hand at tt). Below 1 V the output stages' leakage still
  lets an output follow VDD (0.50 V at 0.55 V of VDD, tt), where nothing is biased. The capacitor
  slows the node's rise when VDDD falls: shifter_off reads 1.61 and 1.69 us at slow and fast
  (`signoff sim` of shifter, drawn core).
## Start-up and precharge (design review F4)

The runs below are scratch transients of the startup bench's stimulus on the schematic unless they
say "extraction", which means a run folder of `signoff sim` on the drawn core, run again by hand.

- **Overshoot came from the supply ramp as much as from the kick.** A kick limited to a few IP
  still left VREFC at 2.4 V after the 10 us ramp at fast, because PG's capacitance to ground (the
  benches' 1 pF for the test path's gates and the wiring) holds PG back while VDD rises, so every
  pMOS source conducts microamps once the loop starts during the ramp. Fix: 2 pF of cap_cmim from
  VDD to PG (CPGa, CPGb). More capacitance did not help: at 2.5 pF the fast overshoot still read
  11.5% on the extraction, since PG then relaxes more slowly after the step.
- **Limited kick left the stack in a low state.** With a kick of a few IP, VREFC stalled near 0.5 to
  0.6 V: MC5, whose gate is VREFC, stays off and the filter loads VREFC, and that state decays only
  over milliseconds. A sense on NG ended the kick there. Fix: ARM is pulled down by three 0.3/10 nMOS
  in series on VREFC against a keep string (four 0.3/10 pMOS on PG, about IP/13), so the kick stops
  only when VREFC is near its final value. In the conducting state the keep current is the
  start-up's static current.
- **Follower followed the ramp's excursion.** With eight tail units on NG the follower carried VREF
  to 0.95 V after the fast ramp (fast, 70 C, 23%). Fix: two units with EF and six more through MENK
  only while ARM is high, which keeps the precharge fast at slow, where ARM stays high for most of
  it.
- **Release order.** The three-inverter chain let ENB lead EN, so MOFF3 grounded FOUT through the
  closed T-switch. Fix: a Schmitt trigger on TMR and a NAND/NOR interlock, so ES falls before EF
  and EF rises before ES. Read as TMR where X crosses VDD/2, the rising threshold is 1.89 V or
  0.525 VDD at fast and 1.13 V or 0.626 VDD at slow (startup bench at fast, 70 C and at slow, 0 C,
  10 us ramp, extraction of commit c54062f). A scratch transient of the same extraction, with TMR
  driven from a source up and down over 1 ms each, gives 0.527 and 0.626 VDD rising and 0.64 and
  0.39 V falling at fast and slow. The Schmitt trigger's long input devices hold its crowbar current
  under about 6 uA while TMR nears the threshold (tt, 0 C), where a first sizing with short devices
  drew 81 uA (fast, 70 C).
- **Brown-out return re-armed the follower.** The timer follows the dipped supply to 1.0 V, which the
  old first inverter read as low once VDD returned, so the follower tracked VREFC's excursion and was
  released into the filter. The Schmitt trigger's falling threshold lies under 1.0 V, so VREF now
  recovers through the filter alone (brown-out recovery 388 to 624 us on the extraction).
- **A timer hold-off stalled the start.** Enabling the follower only after TMR passed a low
  threshold removed the fast overshoot but let VREFC sag into the low state at tt and 0 C, where it
  stayed for 3 ms. It was not kept.
- **Kick strength between slow and fast is not closed.** The kick current rises steeply with ARM,
  which CC lifts during the ramp to 2.37 V at fast, 70 C (0.66 of the final 3.6 V) and to 1.42 V at
  slow, 0 C (0.79 VDD). On the extraction at slow, 0 C the first kick (MINJ 0.3/10, CC 0.1 pF) did
  not start the loop until 2.3 ms after the ramp (settle 2921 us). MINJ 0.3/5 with CC 0.15 pF gives
  878 us there, but VREF overshoots 10.2 and 12.2% at fast with the 10 us ramp (0 and 70 C). The
  kept kick's figures come from `signoff sim` of the startup bench with the 10 us ramp on the
  extraction of commit c54062f, and ARM's lift from its slow and fast, 70 C run folders, run again
  by hand with ARM saved. In between, MINJ 0.3/7.5 gave 1137 us and 9.5%, and 0.3/10 gave 1440 us
  and 8.2%. A two-diode clamp on ARM stopped the start at slow, a three-diode clamp and a weaker
  VREFC sense made the fast overshoot worse, and one base tail unit gave 4.7% at fast but 1493 us at
  slow. The tree keeps MINJ 0.3/5 and lists the overshoot at fast in signoff/pending.
- **What the waveform shows.** The run is `signoff sim` of the startup bench at fast, 70 C, with the
  10 us ramp, on the extraction of commit c54062f, run again by hand with VREFC, ARM, TMR, X and the
  enables saved. CC lifts ARM to 2.37 V at 8.7 us, while VDD is still at 3.1 V, and the kick drives
  VREFC to 2.22 V at 11 us. From there VREFC falls without ringing (0.964, 0.871, 0.825 and 0.803 V
  at 30, 60, 111 and 209 us). The follower carries VREF to its 0.895 V peak at 49 us, 12.2% over
  the final 0.797 V, while VREFC is still 0.892 V. The timer releases at 209.6 us, when VREFC is
  0.71% over its final value and VREF 1.2%.
- **Charge injection at the release.** In the same run the T-switch opening kicks VREFC by -66 mV
  and then +82 mV against its level before the release, all within 10 ns, and VREFC is back within
  5 mV of that level 7 us later. VREF steps down by 2.5 mV. VREFC's 0.85 V at 210 us is the tail of
  this kick (0.849 V at 210.03 us), not a ring of the loop. VREFC is then within 1 mV of its final
  value from 384 us.
- **Where the fast overshoot comes from.** With VREFC within 1% at the release, the overshoot is
  made while the follower copies VREFC's decay from the kick, so a release gated by VREFC would not
  lower it. With the 1 ms ramp the peak (0.849 V, 6.6%) comes at 1.002 ms, at the end of the ramp
  (the same bench at fast, 70 C, 1 ms ramp, same commit). The kick's current is set by ARM's
  capacitive lift through MKR and MKN, not by a fixed limit, which is why one size cannot serve both
  slow and fast. A kick drawn from a fixed current is the repair still to make.
- **Static currents.** The extraction carries no device names, so the start-up's and the precharge's
  shares were measured on the schematic, each block on a supply of its own (scratch transient,
  mean of 1.4 to 1.5 ms after a 10 us ramp to 3.0 V): start-up 1.61 nA at tt and 27 C (1.75 nA at
  ff and 70 C), nearly all of it the keep string's current into the VREFC sense, and precharge
  0.001 nA (0.05 nA at ff and 70 C). The drawn core draws 132.2 nA at tt (iq bench, core_na).
- **Layout of the repair.** The Schmitt trigger, the interlock and the keep string extend rows P2
  and P3 to the right of the timer capacitor, and the two PG capacitors sit beside the stack, which
  takes the core from 18083 to 31957 um2. Two faults were met on the way. Magic's cap_cmim generator
  drew a single 31.6 um capacitor as 30 um, which LVS reported as an area mismatch, so two 25.8 um
  devices are used. The metal1 strips that join the 0.3 um wide series devices were first drawn
  0.3 um tall, over contact metal that is narrower, which left notches (80 errors of Magic's M1.b).
  They are 0.2 um tall now. `signoff run signoff/wavzero_core.toml` ends SIGNOFF PASS (core_tc
  47.0 ppm/C worst, planted fault mr1_link_short caught by LVS).

## Benches on the extracted core

- **Nodesets through the wavzero level.** signoff renames the inner nets of an extraction (x1.n becomes
  x1_n) only under a cell that a deck places itself. The testbus and stability benches reach the core
  through spice/wavzero.spice, so their `.nodeset` lines now use the extraction's flat names
  (xwz.xcore.xstack_a).
- **Branch currents.** The extraction has no device names, so the iq bench no longer splits the core's
  current by device. It runs a third copy of the core on its own supply and prints its share:
  130.4 nA of 133.6 nA at tt (iq bench, drawn core). The split measured on the schematic before the core
  was drawn was 26.3 nA in the loop and 104.2 nA in the stack.
- **Late VDDD at 3.6 V.** Before the start-up repair the top bench read 284 nA at tt and 3.6 V in its
  late-VDDD window (1000 to 1090 us), because the supply current was still falling from the start-up's
  microamps. With the repaired start-up it reads 135 nA there, and 132, 144 and 169 nA at tt, slow and
  fast at their own supplies (`signoff sim top`, merge commit 9c4743b).
- **Top transient too slow at slow.** The top bench took 368 s at slow and 1.8 V on its own
  (`signoff sim top`, commit 01810d3) and did not end within its 8 minutes in the clean-clone run, which
  shared the cores. The 0.2 us tmax sets about 25800 points at every corner, but it must stay: the
  controller's clock comes from a d_osc, which schedules its edges from the analog time points, and with
  a tmax of 5 us the controller never left normal mode (TEST at 0.45 V, copy ratio 0, that deck by hand).
  The time went into Sparse 1.3 factoring the extracted core's matrix. Fix: the bench
  selects KLU. By hand at slow and 1.8 V the run took 98 s against 386 s, with vref_v, copy_ratio,
  idd_vddd_late_na and vref_mode_shift_mv the same to the digits printed. reltol stays at 1e-4 and the
  bench has no nodeset.
- **Stability bench operating point.** At tt and 2.5 V Newton, gmin and source stepping failed, and the
  fallback transient left VREF at its nodeset of 0.85 V, where the 1 F injection capacitor holds it, 5.5 mV
  from VREFC, so the loop gain had no unity-gain crossing. Cause: the buffer started from the off state's
  guess, which the testbus bench had already met. Fix: the same nodesets for the buffer's nodes and the
  pin as in testbus. Every operating point of the bench now converges without the fallback, a few through
  gmin stepping, at every corner and supply of its rows.
- **Testbus samples without a figure.** On the extraction, some samples of the row's draw reach an
  operating point only through the fallback transient. At slow and 2.5 V sample 3 (seed 3) stalls there
  at the pad's diode step, which ran into the 30-minute time-out in the clean-clone run. Its cause was
  the nodeset of the stack, whose typical guesses miss the slow corner by up to 56 mV (xstack_a 0.676 V
  against 0.62 V): with the solution of the core alone as the nodeset of its 12 named nets, Newton
  converged at once. Fix: the stack has no nodeset. Sample 3 then converges at once. With 30 samples
  at each corner and supply (`signoff sim testbus`, this tree), every sample gives a figure with
  3.6 V, 1.88, 1.89 and 1.90 mV at slow, tt and fast, and none of those at slow and fast uses the
  fallback. With 2.5 V these samples still reach one mode only through the fallback:

  | condition | sample | mode | result |
  |---|---|---|---|
  | slow, 2.5 V | 7 | normal | no figure, VREF 2 mV or more from VREFC |
  | tt, 2.5 V | 1 | loop current | no figure, VREFC moved 0.69 mV from normal mode |
  | fast, 2.5 V | 18 | buffered | no figure, the fallback stopped (timestep too small) |
  | fast, 2.5 V | 24 | normal | a figure that passed the bench's checks |

  In normal and loop-current mode the guesses of 0.85 V for the pin and the buffer's output, which
  buffered mode needs, are the suspects, since the tester holds the pin at 1.0 V there. By hand, sample 7 converged at once
  without them, and a guess at 1.0 V failed as well. Applying those guesses in buffered mode alone
  (each on a node joined to its net through a resistor switched by alterparam and reset) fixed both
  samples but lost sample 5 at tt and 2.5 V and sample 6 at tt and 3.6 V, so it was not kept. Two other
  changes were not kept either. An rshunt of 1 Tohm made sample 7 converge but moved VREF by 2.8 mV
  through the 80 segments of the filter string. A DC sweep through the three modes, which starts
  Newton at each mode from the one before, lost samples 24 and 25 at slow and 2.5 V at its first point.
  Note that the extraction holds 80 nets that only capacitors reach (the bodies of the rhigh segments),
  and the singular-matrix warnings of the failing runs name nodes of that string.

- **Operating points on the repaired core.** The repaired start-up and precharge add nets that the
  benches' nodesets did not name (the Schmitt trigger's output, the interlock and the kick mirror), and
  with the start-up's repair merged the stability bench lost its operating point at tt and 3.6 V and at
  slow and 3.6 V, where the fallback transient ran for more than 20 minutes, and 6 of 31 testbus runs
  at slow and 2.5 V gave no figure (`signoff sim`, merge commit 9c4743b). KLU in place of Sparse 1.3
  fixed the tt case but lost tt at 3.0 V and fast at 2.5 V in stability and 4 of 30 testbus samples at
  slow, so it was not kept there. Fix, in part: the testbus and stability benches set the interlock and
  the kick mirror to their released states (X and ES at 0 V, ESB at VDD, KN at 0 V), and stability no
  longer guesses the stack, as testbus already did. Then testbus at slow and 2.5 V loses only sample 6
  and stability is met at tt (68.7 deg) and at fast 2.5 V (66.6 deg), but its operating point still
  fails at slow (2.5 and 3.6 V) and at fast 3.6 V. These stay in signoff/pending.
- **Top bench at slow and 3.6 V.** With the core of the first start-up repair the run did not end
  within 8 minutes. The cause, found later, is in the section on the top transient below.

## Start-up on the whole circuit

The startup bench now runs the wavzero level in normal mode with the kit's pad and 100 pF of tester
on TEST, VDDD at 0 V and the control pins held low through 2 kohm and 1 pF (design review F9). The
figures below come from `signoff sim` of that bench on the extraction of this tree unless a run says
otherwise. Scratch runs used the same deck on the schematic, with the start-up or precharge netlist
edited as described.

- **No operating point with the pin open.** With the pad and its 100 pF and no DC path, Newton,
  gmin and source stepping failed at tt, and the fallback transient ended with VREF at 2.1 mV
  (scratch run on the schematic). The tester's 1 Gohm input let Newton converge at 27 C, but
  at 70 C Newton failed again at tt and slow and the fallback ended with VREF at 3 to 7 mV. Fix: for
  the operating point the tester holds the pin at 1.0 V through 100 ohm, as in the testbus bench,
  and the nodesets name the stack and the off test buffer's inner nodes. The bench now also fails
  when VREF is under 0.5 V in its operating point, which the ARM and EF checks had let pass. At
  slow, 0 C four of the ten mismatch samples (3, 5, 6 and 10) still fail Newton, gmin and source
  stepping, and the fallback ends with VREF at 2.0 to 2.7 mV, so they give no figure.
- **A settled run that stalls.** At fast, 70 C, 10 us ramp, the whole-circuit transient of the
  present circuit on the schematic did not end in 900 s. In a trial variant the circuit had settled
  by 1 ms, a 2 ms run took 8 s, and a 3 ms run did not end in 300 s. With a step limit of 10 us the
  variant's 11.2 ms run ended in 8 s, and the bench now sets that limit.
- **The present start-up on the whole circuit.** It settles in 1467 us at slow, 0 C, 10 us ramp
  (1413 us with the 1 ms ramp), 641 and 548 us at slow, 70 C, 108 us at tt, 70 C and 180 and
  117 us at fast, 70 C. The six samples that give a figure at slow, 0 C settle in 1192 to 1865 us.
  VREF peaks 8.02% over its final value at fast, 70 C, on the return from the brown-out. The largest
  VDD current over 10 us is 8.02 uA at fast, 70 C and 4.73 uA at tt, 70 C. In the same runs on the
  schematic that window ends at the release, where the Schmitt trigger's stacks conduct (F11). At tt and fast, 0 C, both ramps, the transient stops
  with "timestep too small", the last step naming a diode of the pad. Every one of these rows is in
  signoff/pending.
- **Repair trials, not kept.** Three variants were run on the schematic at the corners and
  temperatures of the rows (scratch runs of the deck above).
  - MINJ as four 0.3/10 devices in series with its gate on ARM, ARM clamped by two diode-connected
    0.3/10 devices, CPGa and CPGb removed: settling took 96 us at slow, 0 C, but at tt the kick
    drove VREFC to 2.0 V within the ramp and VREF peaked 25% high.
  - The same with twelve MINJ devices, an nMOS follower from ARM to NG, so that the stack's tails
    conduct as soon as PG is pulled, and the Schmitt trigger starved by two loop mirrors: 76 us and a start-up peak under 0.3% at tt, 232 us at
    slow, 0 C. The release still drew 4.1 uA over 10 us at tt, from the interlock gates that a
    slowly falling Schmitt output drives through their switching band.
  - With the keep current switched off after the release (ARM then held low by the sense alone),
    interlock gates of 0.3/5 devices and a 1 um T-switch: 121 us at slow, 0 C, 62 us at tt and
    61 us at fast, 70 C, 0.70 uA at the release at tt, and a 7.46% peak at fast, 70 C on the
    brown-out return. In a set of all twelve conditions (with 20 fF added on the Schmitt trigger's
    inner nodes and gmin at 1e-15) five runs stopped with "timestep too small". Starving the
    interlock too, from a shared header and footer, turned the follower off (D1 at VDD) while VREF
    was still joined to it, and VREF dropped from 0.78 to 0.58 V at tt.
  The stalls are not specific to one change. Applied one at a time to the present circuit, removing
  CPGa and CPGb, the 1 um T-switch and the MINJ string each made one to three of four runs stop,
  while the present circuit ran all twelve conditions on the schematic without a stall. Lower gmin (1e-15), `itl4=100`, reltol 1e-4,
  trap integration, maxord 1, `.option cshunt` of 1 or 10 fF, rshunt of 1 Tohm, a larger chgtol
  and a pin held by 100 ohm each moved the stalls between runs without removing them, so no trial
  was drawn.
- **What stops those transients.** In four of five stalls examined the run stops in the step that
  holds the Schmitt trigger's flip (TMR at its threshold, X just leaving the rail, for example
  y_nocpg at fast, 0 C, 10 us ramp at 305.8 us), and the fifth during the supply ramp. With
  `set ngdebug` every stalled run logs "non-convergence, node en_buf is nan", so Newton's first
  failure at the flip leaves a NaN solution and every shorter retry fails at once (13 cuts from
  10 us to 1.25e-17 s at one time point). The same flip with a 1 us step limit cut the step four
  times and recovered with no NaN, so the failure is normal and only the NaN turns it into a stall.
  The device named in the message ("trouble with" a pad diode, en_buf or ARM) is not the cause.
  Reading ngspice's transient code suggests that a failed step is retried from the NaN iterate for
  the OSDI models, which the built-in diodes avoid; this was not confirmed in a build of ngspice. A
  1 us step limit passed three of five stalling runs at five times the run time, and is not kept.
- **VREF on the brown-out return.** In the trials VREF rose 46 mV within the 10 us return of VDD
  at tt while VREFC reached only 0.93 V, too little to move VREF through the filter in that time
  (scratch run, second variant). The coupling path has not been traced.

## The repaired start-up and precharge

- **What stalls the transients.** Reading ngspice's OSDI load shows that the kit's MOS models take
  their bias from the last Newton iterate, and PSP has no Newton limiting. After one failed step the
  retries start from that iterate, so a step whose iterate reached NaN never recovers. A lone hv pMOS
  gives NaN at a drain of 3e5 V (scratch op sweep). The stalls also came at the loop's start during
  the kick (a0, slow, 0 C, 25.9 us), at the threshold chain's edge (a0, fast, 70 C, 125 us) and on
  the brown-out return, so removing the Schmitt trigger's fold alone did not cure them. A charge
  tolerance of 1e-17 C, trtol=1 and a 1 us step limit passed all twelve conditions of the drawn
  design on the schematic (scratch runs k3b). The bench now runs again with a 0.7 us and then a
  0.45 us limit when a transient stops, and prints each stop; in scratch run r0 a run that stopped
  at 125 us with 1 us ended with 0.7 us.
- **Kick (F10).** MINJ is twelve 0.3/10 devices in series with their gates on ARM, which two
  diode-connected 0.3/10 devices clamp near two thresholds, so the kick is tens of nA at every
  corner. MKNG lifts NG from ARM so that the stack's tails conduct at once. CPGa and CPGb are gone.
  The sense is three sink devices (0.3/10 at first, now 0.3/5, below) against two 0.3/10 keep devices, and MKSW cuts the keep
  once the follower has stopped, so ARM is then held low by the sink alone.
- **Timer and enables (F11).** The Schmitt trigger is replaced by three inverters with no feedback,
  and each of them and each gate of the interlock is fed through its own 0.5/10 header from PG, so
  no stage draws more than about IP/2. The T-switch is 1 um wide. With MEFK (the follower held off
  while ARM is high) VREFC had to charge the filter alone and start-up took 568 to 1160 us (scratch
  runs a1), so it was not kept. A weaker kick (16 to 28 MINJ devices) raised the current in the
  window to 1.06 to 1.26 uA, because the loop then overshoots later (scratch runs n16 to n28).
- **Schematic figures of the first drawn design, with the 0.3/10 sink** (scratch runs k3b, the whole-circuit bench on the
  schematic, all twelve conditions): settling 0 to 176 us, brown-out recovery 106 to 509 us, VREF
  peak 1.32 to 7.42% over its final value, and at most 0.71 uA over any 10 us (slow, 0 C, 10 us
  ramp). The ten mismatch samples at slow, 0 C, 10 us ramp (seeds 1 to 10) settle in 150 to 201 us
  with at most 0.81 uA.
- **Extraction.** The layout of the new start-up and precharge is clean in DRC and LVS (135
  devices), and `signoff run signoff/wavzero_core.toml` ends SIGNOFF PASS. The core is 127.9 by
  141.4 um, from 226 by 141.4 um.
- **The loop overshot after the kick.** On the first extraction (`signoff sim` of startup at slow,
  commit de34bc5) slow, 0 C, 10 us ramp drew 1.10 uA over 10 us, over the 1 uA limit. In that run
  rerun by hand with the waveform written, the loop was still dead at 100 us (PG drifting down from
  1.58 V), and the sense pulled ARM down only once VREFC had passed about 0.9 V, above its final
  0.882 V, because the keep's current grows as PG falls. By then the loop was overdriven. PG reached
  0.914 V against 1.015 V at the end, VREFC 1.245 V at 148 us, and the supply 1.17 uA at 144 us.
  Scratch variants on that extraction (sink or keep length changed in the netlist, slow, 0 C,
  10 us ramp) gave the following.

  | variant | largest 10 us current | settling |
  |---|---|---|
  | drawn, sink 3 x 0.3/10, keep 2 x 0.3/10 | 1.10 uA | 221 us |
  | sink 3 x 0.3/5 | 0.78 uA | 299 us |
  | sink 3 x 0.3/4 | 0.70 uA | 380 us |
  | sink 3 x 0.3/3 | 0.66 uA | 896 us |
  | keep as 2 x 0.3/20 | 0.73 uA | 317 us |

  With the 0.3/3 sink the kick ended at VREFC 0.83 V, and the loop fell back to the low state
  (VREFC 0.61 V, 0.01 uA) for several hundred microseconds. A longer keep is outside the kit's
  10 um model range as one device, and its row has no room for more devices, so the sink is now
  three 0.3/5 devices. The twelve conditions with that netlist edit all met their rows (0.78 uA
  the largest), and the layout was redrawn with it (DRC and LVS clean, wavzero_core SIGNOFF PASS).
- **Operating points of mismatch samples.** On the redrawn core, samples 2, 6 and 10 at slow, 0 C
  gave no figure (`signoff sim` of startup at slow). Newton, gmin and source stepping failed in the
  bench's operating point and the fallback transient found the zero state (VREF 0.4 to 5 mV).
  Scratch operating points of sample 2 showed the cause. With the nodesets of the stack's nodes
  (A, B, S1, S2 and the loop's SR) set to their values at the nominal operating point, Newton
  converged in one pass, while exact values for VREF, PG and NG alone did not help, nor did
  `pivtol=1e-18` or `itl1=5000`. The old nodesets were near the stack's values at 70 C (A 0.62 V
  against 0.623 V at 70 C and 0.673 V at 0 C, S1 0.12 V against 0.124 and 0.102 V). A two-pass
  bench that took the nodesets from the transient's end (`alterparam` and `reset`) cured the
  samples, but with parameters in its nodesets the transient's solution at 0 V changed and the run
  at slow, 70 C did not end in 30 minutes, so it was not kept. The nodesets now lie midway between
  the 0 C and 70 C values, and the operating point of every startup run folder at the three corners
  (12 conditions and 30 samples) then reaches the conducting state, sample 10 at slow through gmin
  stepping (scratch operating points of those folders).
- **Rows on the redrawn core.** `signoff sim` of startup at the three corners on the final tree
  (runs su4) meets every start-up row. Settling takes 105 to 301 us (slow, 0 C, 10 us ramp the
  longest), brown-out recovery 146 to 508 us, and VREF peaks at most 8.28% over its final value
  (fast, 70 C, 1 ms ramp). The largest 10 us current is 0.777 uA at slow, 0 C, 10 us ramp, 0.368 uA
  at tt and 0.409 uA at fast. The ten samples at slow, 0 C, 10 us ramp settle in 270 to 362 us with
  at most 0.83 uA (runs su3 and su4), and the ten at tt in 103 to 332 us. The same command at fast
  also runs ten samples, which the row does not ask for there. In three of them (1 and two others)
  the first transient stopped at 149 to 157 us with "timestep too small" at the pad's secondary
  diode. The bench's rerun with a 0.7 us limit ended and printed every figure (sample 1 settles in
  265.6 us), but signoff gives such a run no value, since its log holds the first stop. On the tree before the wire
  loads and the pivot tolerance all ten gave one (run su2 at fast). This is listed in
  signoff/pending.
- **Waveforms.** The tables below are read from the run folders of `signoff sim` of startup on the
  redrawn core (slow, 0 C and fast, 70 C, both with the 10 us ramp), rerun by hand with the
  waveform written. The loop's start is where VREFC first passes half its final value, and the
  release is where HOLD crosses VDD/2.

  Slow, 0 C, 1.8 V:

  | event | time (us) | ARM (V) | PG (V) | VREFC (V) | VREF (V) | VDD current (uA) |
  |---|---|---|---|---|---|---|
  | loop start | 125.6 | 1.103 | 0.993 | 0.441 | 0.067 | 0.136 |
  | kick, ARM highest | 135.7 | 1.217 | 0.947 | 0.703 | 0.098 | 0.470 |
  | largest 10 us current (centre) | 143.0 | 0.422 | 0.951 | 0.939 | 0.222 | 0.836 |
  | release | 431.1 | 0.004 | 1.013 | 0.906 | 0.883 | 0.150 |
  | end of the start-up window | 4190 | 0.000 | 1.017 | 0.882 | 0.882 | 0.106 |

  Fast, 70 C, 3.6 V:

  | event | time (us) | ARM (V) | PG (V) | VREFC (V) | VREF (V) | VDD current (uA) |
  |---|---|---|---|---|---|---|
  | kick, ARM highest | 10.0 | 1.385 | 3.021 | 0.162 | 0.086 | 0.854 |
  | loop start | 14.5 | 1.272 | 2.897 | 0.399 | 0.097 | 1.137 |
  | largest 10 us current (centre) | 169.0 | 0.005 | 2.962 | 0.811 | 0.805 | 0.382 |
  | release | 182.1 | 0.005 | 2.965 | 0.810 | 0.803 | 0.232 |
  | end of the start-up window | 4190 | 0.000 | 2.970 | 0.797 | 0.797 | 0.167 |

  At fast the kick and the loop's start fall inside the 10 us ramp, ahead of the current window.
  The largest 10 us averages are 0.777 uA at slow and 0.409 uA at fast.
- **iq bench.** At fast the iq transient stopped at 152 us with "timestep too small" at en_buf_a,
  so sleep_shifters_off and shifter_powerup gave no figure (`signoff sim` of iq at fast, commit
  de34bc5), which failed the last CI. It now steps like the startup bench, and on the redrawn core
  the rows are met at fast (2.5e-6 V and 6.9 mV) with no stop.
  The shifter bench stopped the same way at fast (157 us, at en_buf) and now has the same
  settings; shifter_off then reads 1.674 us at fast and 1.712 us at tt (`signoff sim` of shifter).

## Top transient (F14)

- **Stop at the reset edge.** On the tree with the repaired start-up (commit de34bc5) every top run
  stopped at 2.494 ms, the end of RST_N's fall before TM = 01, with "timestep too small" at tt,
  slow and fast and every supply, so none of the bench's rows had a figure (`signoff sim` of top,
  runs slow0, tt0 and fast0). This failed the last CI. A copy of the deck with TM = 01 at 400 us
  stopped the same way at whichever tester edge came first after VDDD. It ran through with Sparse
  1.3, with the core alone, with the test path on fixed PG and NG, and with a 50 ns step limit,
  which took 343 s at slow, 3.6 V. Wire loads on the shifters' inner nodes, pivtol=1e-18, rshunt,
  trap integration and uic did not help.
- **Cause.** KLU refactors every Newton step on the pivot order of its last full factorization,
  which ngspice repeats only at the first time point and after an exactly singular pivot. The
  default pivrel of 1e-3 accepts a pivot a thousandth of its column. At the first 0.2 ns step
  after 0.2 us steps that stale order gave a Newton step from which the PSP models never came back.
  The bench now sets pivrel=0.1, KLU's partial-pivoting threshold, which makes the solve stricter.
  The same cause made F14's stall. At slow, 3.6 V, 1050 of 25962 steps are now under 1 ns, and 228
  of them fall where EN_BUF and SEL_V rise, against 4668 of 5405 at those two instants before.
- **Schematic.** With the default pivrel the deck on the schematic at tt still stops at 2.61 ms
  after a singular-matrix warning at a shifter's source node; with pivrel=0.1 it ends in 66 s. The
  warning comes from the solution at t = 0, where VDD is 0 and the shifters' inner nets float, and
  it stops nothing.
- **Wire loads.** We added estimated wire loads where the test path had none: 1 fF on the
  shifters' output-stage nets, 2 fF on the buffer's inner nets (5 fF on PB and D2) and 5 fF on each
  shifter output at the top level. Junction areas were already simulated, because the kit's hv
  subcircuits compute them from w and ng. shifter_off moved by at most 21 ns and the buffer's
  margin at tt, 2.5 V by 0.02 deg.
- **Figures.** Every top run now ends in 70 to 98 s on one core, with about 26500 points and 57000
  Newton iterations (`signoff sim` of top, runs slow2, tt2 and fast2 of the top-transient branch),
  and every row is met.

  | corner | VREF (V) | mode shift (mV) | copy ratio | late VDDD (nA) | read error 2.5 / 3.6 V (mV) |
  |---|---|---|---|---|---|
  | slow | 0.8818 | -0.449 | 10.33 | 106.2 | 0.219 / 0.265 |
  | tt | 0.8413 | -0.335 | 10.33 | 130.5 | 0.155 / 0.164 |
  | fast | 0.7970 | -0.163 | 10.33 | 167.2 | 0.088 / 0.097 |

## Test bus operating points (F13, F16)

- **Cold operating points failed.** At slow and 3.6 V the old bench's buffered-mode operating point
  failed Newton, gmin stepping and source stepping on samples 7, 10, 14 and 15 of the first 16. The
  fallback transient started the pin from 0 V and stopped at the pad's secondary diode with every
  node NaN (`signoff sim` of testbus at slow, 3.6 V, commit de34bc5). In every one of them the
  normal-mode operating point converged by Newton alone.
- **A walk of the tester's sequence.** Each mode is now solved from the settled state before it.
  Two DC sweeps start with the buffer enabled, the gate open and the pin forced to 1.0 V. The first
  lets the pin go (the force falls over twelve decades of conductance) and raises SEL_V, which is
  buffered-VREF mode. The second lowers EN_BUF (normal mode) and then raises EN_IMIR and SEL_I. The
  pin only moves from 1.0 V down to VREF, away from the pad diode's step at 78 mV. No DC step can
  turn the buffer on or open its gate onto the buffered pin, because the shifter swings its output
  across VDD within about a millivolt of its input. Turning the buffer on inside a sweep failed on
  slow, 3.6 V samples 1 and 5, and opening the gate again from buffered mode on samples 8 and 27
  (scratch runs).
- **Checks.** The bench rejects VREF more than 0.1 mV from VREFC in normal or buffered mode, where
  it allowed 2 mV in normal mode alone, and checks that ARM and EF are low in normal mode. Without
  the tighter check, slow, 3.0 V sample 14 passed with a false VREF shift of -2.007 mV after a
  fallback transient.
- **Figures.** Every sample gives a figure at the three corners with 2.5 and 3.6 V (31 runs each
  with the nominal one), and the row's 3-sigma figure is -2.08 to -2.12 mV. A run takes 3 s at 2.5 V
  and 12 to 14 s at 3.6 V, and a condition 48 to 217 s on two workers (`signoff sim` of testbus
  with pivtol=1e-18, testbus branch). Where the old bench gave a figure, the new one agrees within
  1e-7 mV (slow, 3.6 V, samples 1 to 13).
- **Fast, 3.6 V on this tree.** With the redrawn start-up and the test path's wire loads, the
  clean-clone CI run lost four testbus runs at fast (2.5 V sample 10 and 3.6 V samples 2, 3 and 24),
  whose walk's first point fell back to a transient. With the stack's nodesets midway between
  their 0 C and 70 C values, as in the startup bench, 2.5 V sample 10 and 3.6 V samples 2 and 24
  give a figure, but 3.6 V samples 3, 9 and 22 do not (`signoff sim` of testbus at fast, runs tb5):
  two walks stop at a sweep step with "timestep too small" and one leaves VREF away from VREFC after
  a fallback. Slow and tt give all 120 figures. Those runs used the test path's netlists from
  before its wire loads. In the clean-clone CI run of commit 348bc7b, with the wire loads, fast,
  3.6 V sample 21 stopped its walk at a pad diode and tt, 2.5 V sample 24 sat in a fallback until
  the 30-minute time-out, and every other run gave a figure. The row stays in signoff/pending.
- **3.0 V.** fast gives every figure. slow sample 14 and tt sample 16 still fail at the walk's first
  point, whose Newton, gmin and source stepping fail, and they stay in signoff/pending.
- **A fallback is not a second core state.** Where a step fell back, the walk kept VREFC 0.46 mV
  high, PG 0.9 mV low and VREF 1.6 mV under VREFC along the filter, with the MINJ string and the
  NAND's inner node near 0 V instead of their leakage levels. ARM (4e-8 V), EF (4e-11 V) and HOLD
  (VDD) were released in every run examined (scratch runs of slow, 3.6 V, sample 7).
- **Demo.** `make demo` runs testbus, iq and top at tt, 3.0 V, nominal only and one run at a time.
  Its testbus step took 12 s (error 0.030 mV) and its iq step 130 s (130.64 nA).

## Stability bench and pivot tolerance on the extraction (F12)

- **The buffer's operating point.** With the bench of commit de34bc5 the buffer's operating point
  failed at tt and fast with 3.6 V. Newton failed, gmin stepping reached NaN, and the fallback
  transients gave no figure after 15 min (tt) and 27 min (fast) (`signoff sim` of stability). Slow
  converged, at 3.6 V through gmin stepping. The cause was the nodeset of 1.78 V on the buffer's
  tail and its upper node, which settle at 1.94 V at fast, 3.6 V. Each core copy of the bench
  converged alone but not together, and with the tail's guess corrected or left out Newton
  converged at once (scratch runs of that deck). The tail is now left free, and every operating
  point converges in Newton, with or without the pivot tolerance.
- **Margins.** buffer_stability reads 68.27 and 67.99 deg at tt, 70.21 and 69.94 deg at slow and
  65.85 and 65.53 deg at fast (2.5 and 3.6 V), and the precharge follower 89.91, 98.46 and
  89.85 deg. The nine runs take 56 s on two workers (`signoff sim` of stability at the three
  corners, commit 62b4d14 of the stability branch).
- **Planted fault.** tbuf_miller_cap fails the row at all six conditions, -7.7 to -11.3 deg, in
  54 s on one worker (the fault run of `signoff run --only faults`, which was stopped after the
  faulted run because that command first runs the whole spec on a clean copy).
- **Pivot tolerance.** Both configurations set `pivtol=1e-18`, under the 1e-15 S that ties each of
  the extraction's 80 floating rhigh bodies to ground. Alone it did not cure the stability bench
  at fast, 3.6 V, where gmin stepping still reached NaN. We compared values.csv of tc, line, noise,
  iq, shifter, stability, startup (70 C, 10 us ramp), vth0 and core_tc at the three corners,
  before and after the option (commit de34bc5, `signoff sim` of each). Of 167 figures none moved by
  more than 2.2e-4 of its value, the largest being a 6.5e-10 V leakage reading, and every row's
  figure moved by less than 5e-5 of its value (vref_overshoot_pct at tt 5.72159 to 5.72186%). The
  iq bench at slow took 80 s with the option and 458 s without, run side by side.

  | figure | corner | before | after |
  |---|---|---|---|
  | tc (ppm/C) | tt, slow, fast | 40.2057, 34.2797, 47.0859 | 40.2056, 34.2797, 47.0859 |
  | line (ppm/V) | tt, slow, fast | 1864.81, 1647.43, 2137.07 | 1864.81, 1647.44, 2137.07 |
  | noise (uV) | tt, slow, fast | 49.232, 38.3107, 66.0721 | unchanged |
  | iq (nA) | tt, slow, fast | 130.636, 124.338, 138.231 | unchanged |
  | shifter_off (us) | tt, slow, fast | 1.714, 1.605, 1.677 | unchanged |
  | startup (us) | tt, slow, fast | 89.0304, 233.472, 150.817 | 89.0304, 233.477, 150.817 |
  | brownout (us) | tt, slow, fast | 436.872, 146.236, 399.508 | 436.873, 146.236, 399.508 |
  | startup_current_ua (uA) | tt, slow, fast | 0.368211, 0.854002, 0.412647 | 0.368214, 0.854003, 0.412646 |
  | vth0_tracking (mV) | tt, slow, fast | -4.394, -10.443, -0.103 | unchanged |
  | buffer_stability (deg) | slow, 2.5 V | 70.2073 | 70.2083 (with the bench's change; 70.2073 with the option alone) |

## Runs outside CI

- **tc at tt, 30 samples** (seed 3, `signoff sim tc`, merge commit 9c4743b with the bench changes
  above): 29 samples give a figure. TC mean 45.8 ppm/C, sigma 13.1 ppm/C, largest 78.1 ppm/C; VREF mean
  0.8379 V, sigma 16.5 mV. Sample 30003 reached its operating point only through the fallback, which
  left the precharge follower on, so it gives no figure; it is a listed miss.
- **Crossings.** `make crossings` was started on commit 06efb98, before the start-up repair, and
  stopped after its first crossing, ss with wcs R and C at 3.6 V and 0 C, when a testbus sample there
  sat in its fallback transient for more than 10 minutes. That crossing read tc 34.3 ppm/C, line
  1648 ppm/V and noise 38.7 uV; start-up 611 to 1464 us and brown-out recovery 1170 to 1464 us (both
  over the 1000 us limit, F4 not yet repaired); buffer margin 69.7 deg at 3.6 V and no figure at 2.5 V;
  precharge margin 89.7 deg. The repaired tree and the three other crossings have not been run.
- **testbus_200.** The first run (tt, 2.5 V, seed 11) was started on commit 29c5543, before the
  start-up repair, and stopped with 98 of its runs started, so that the repaired tree could be checked. 91 gave a
  figure: mean 0.05 mV, sigma 0.74 mV, so mean and 3 sigma -2.15 to 2.26 mV, samples from -1.75 to
  2.32 mV. Samples 14, 34 and 78 solved to another core state between modes and samples 71 and 90
  were still in their fallback transients when the run was stopped. The run at slow and 3.6 V has not
  been made.

## Planted faults

- **tbuf_miller_cap** (signoff/wavzero.toml): the test buffer's Miller capacitor entered as 5 um by 5 um.
  On the extracted core the buffer's phase margin reads -8.7 and -10.5 deg at tt with 2.5 and 3.6 V,
  against 68.1 and 67.8 deg without the fault, so row buffer_stability fails (`signoff sim` of the
  stability bench at tt on a scratch copy of commit b63db2f with the patch applied).
  A first candidate, the shifter's pull-up drawn at minimum width, was not caught: shifter_off still read
  1.5 and 1.8 us at tt and fast, so it was not kept.
- **mr1_link_short** (signoff/wavzero_core.toml): the MR1 links of the layout script start one column
  early, which shorts SR to VSS; LVS catches it.

## Run time

The clean-clone run of commit 348bc7b (empty HOME, 8 cores, nothing else running after its first
minutes) took 1906 s (31 min 46 s) and exited 0. pytest passed (56), `signoff run
signoff/wavzero_core.toml` ended SIGNOFF PASS, and `signoff run signoff/wavzero.toml` ended SIGNOFF
OPEN with 23 of 28 spec items passed in 1872 s and the fault check passed in 14 s. The longest bench
was testbus, whose tt, 2.5 V sample 24 ran to the 30-minute time-out. Without it the spec check
would end in about 10 minutes: the run of commit 89c121d, which failed on four testbus runs, took
683 s in all. By the spread of their run folders, startup took 534 s (22 runs), testbus 371 s for
its other runs, top 337 s (9 runs, each under 100 s) and iq 276 s. Every start-up row was met there
(settling 105 to 301 us, brown-out 146 to 508 us, peak 8.28%, at most 0.777 uA at the corners and
0.828 uA over the samples). `make demo` has not been timed on a clean clone.

The earlier tree, with the core still a schematic, took 3 min 32 s on a clean clone with an empty HOME.
The clean-clone run of the drawn core (commit "Planted circuit fault: the test buffer's Miller capacitor
with a digit dropped") started at 15:52 while two design runs outside it shared the 8 cores. pytest
passed (56) and `signoff run signoff/wavzero_core.toml` ended SIGNOFF PASS. The whole run ended at 16:54 with exit code 2 and
SIGNOFF FAIL for signoff/wavzero.toml. Its spec check took 3028 s and failed: on the extraction the top transient at slow
did not end within its 8 minutes, one testbus sample at slow timed out after 30 minutes and 8 more gave
no value, the stability bench at tt and 2.5 V converged only through the transient fallback, the vth0
bench's core deck still used schematic net names, and brown-out recovery at fast and 0 C read 1598 us.
Its fault check took 694 s and failed too, because the planted fault's row, buffer_stability, already
fails without it. The top, testbus and stability failures are taken up under the benches on the extracted core above.

The clean-clone run of commit 91b1bc1 (the start-up repair, the shifters' power-up capacitor and the
benches' released-state nodesets) ran alone on the 8 cores with an empty HOME. It took 2964 s
(49 min) and exited 0. pytest passed (56), `signoff run signoff/wavzero_core.toml` ended SIGNOFF PASS
(DRC, LVS, core_tc and the planted layout fault), and `signoff run signoff/wavzero.toml` ended SIGNOFF
OPEN: its spec check took 2469 s with 18 of 26 rows passed, and every failure was on signoff/pending.
- testbus_error: 19 of 180 runs gave no figure, 17 of them at 3.6 V (slow 7, fast 6, tt 4), where
  every sample had given one on the core before the start-up repair with the earlier nodesets. Most
  end in a fallback transient that stops with "timestep too small". Three of the failing run folders
  of that CI run were run again by hand without the released-state nodesets: tt sample 23 still solved
  to another core state between modes, fast sample 17 still stopped in its fallback, and slow sample 10
  was still in its fallback after 4 minutes. So those nodesets are not the cause there, and the losses
  at 3.6 V come with the repaired core; the cause inside it has not been found.
- buffer_stability: no operating point at slow with 2.5 and 3.6 V and at fast with 3.6 V; 69.0,
  68.7 and 66.6 deg at tt 2.5 V, tt 3.6 V and fast 2.5 V.
- test_read_error: the top run at slow and 3.6 V reached its 8-minute time-out.
- vref_overshoot_pct: 12.2% at fast, 10 us ramp, 70 C.
- The planted circuit fault tbuf_miller_cap could catch nothing, since its row fails without it.
- The model and flow rows have no bench yet.


The clean-clone run of commit 8549f74 (the whole-circuit startup bench) ran alone on the 8 cores
with an empty HOME and exited 0 after 46 min 18 s. pytest passed (56), `signoff run
signoff/wavzero_core.toml` ended SIGNOFF PASS, and `signoff run signoff/wavzero.toml` ended SIGNOFF
OPEN with its spec check in 2317 s (16 of 28 items passed) and its fault check in 433 s, every
failure on signoff/pending. The startup bench's figures were those of the `signoff sim` runs in the
section on the whole circuit above, with the same four runs and four samples giving no figure.
