Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases by hand with the kit's
numbers. A second reading added four cases (S1 to S4). The first landing was then run at the corners,
at the crossings of the specification's ranges and with 200 mismatch samples, which gave F1 to F8. Runs on the drawn core added D1. The landing of
the drawn and repaired core was run again outside CI, which gave F9 to F16. Each case below names
the failing case, how serious it is, what was changed, and the run that covers it. A case whose fix
is not made yet says so, and its rows stand in ``signoff/pending``. Figures quoted here come from
``signoff sim`` runs of the named bench at the named corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Only a models configuration, so a core with a DRC error, an LVS mismatch or heavy wiring
       would still land green.
     - serious
     - Once drawn, the core's layout key goes into ``signoff/wavzero.toml`` and a second
       configuration of kind analog runs DRC, LVS and one row on the core.
     - ``signoff/wavzero_core.toml`` (kind analog): DRC in the kit's KLayout deck, LVS, and row
       core_tc on the extraction; the planted fault mr1_link_short (the MR1 links start one column
       early and short SR to VSS) is caught by LVS. Every row of ``signoff/wavzero.toml`` simulates
       the core's capacitance-only extraction.
   * - R2
     - The supply budget undercounted the core (3 IP in M4, 5 IP in the pairs).
     - serious
     - The stack carries 8 IP (2 IP in M4, 3 IP in each tail) and the loop 2 IP, with IP about
       13 nA at typical.
     - Row iq; the iq bench prints the drawn core's share (core_na, from a copy of the core on its
       own supply) and the rest beside idd_na. The extraction carries no device names, so the split
       into loop and stack comes from the schematic (design notes).
   * - R3
     - A test buffer on the sigma budget fails about one seed in five with 30 samples.
     - serious
     - Sigma under 0.9 mV in the test buffer's sizing.
     - Row testbus_error (30 samples at every corner and supply). The two 200-sample runs outside CI
       (``make testbus_200``) are not run yet.
   * - R4
     - Leakage of the released follower into the 12 Mohm filter node moves VREF hot.
     - serious
     - The follower is released through a T-switch whose middle node is held at VREFC, and its own
       nodes are pulled to the rails when off.
     - Row tc at fast; the tc bench prints VREF - VREFC at 70 C.
   * - R5
     - A brown-out that stops the loop leaves the precharge timer charged.
     - serious
     - The timer is cleared by the start-up's ARM node, and the timer's charging device clamps it
       to the dipped supply. With this core the loop keeps conducting at 1.0 V, so VREF only sags.
     - Project row brownout: the startup bench dips VDD to 1.0 V for 5 ms (10 us edges) in every run
       and prints brownout_recovery_us.
   * - R6
     - The controller wakes up in a test mode when VDDD returns with RST_N high and no clock.
     - serious
     - Every controller output is gated by the raw decode of TM, and RST_N is held low through every
       VDDD ramp.
     - Logic reset test from unknown flops; the top bench's case with VDDD ramped after VDD prints
       idd_vddd_late_na (project row late_vddd_current at every corner).
   * - R7
     - The precharge follower's stability was not shown.
     - serious
     - Locked row precharge_stability.
     - The stability bench prints precharge_pm_deg.
   * - R8
     - Pad clamp leakage is 2.5 to 8% of the current copy at fast and 70 C.
     - minor
     - The tester reads I(TEST) at TM = 10 minus I(TEST) at TM = 00 at the same forced 1.0 V.
     - The top bench prints copy_ratio from that difference. The tester's procedure is not written yet.
   * - R9
     - The filter ignored the load and buffer capacitance on VREF.
     - minor
     - Tau is set with the whole node (two 5 pF MIM, 2 pF load, the buffer gate). MR1's gate is on
       VREFC.
     - The noise bench prints filter_pole_hz (973 Hz at tt, 676 Hz at slow, 1.56 kHz at fast).
   * - R10
     - One 10 pF cap_cmim breaks the maximum MIM area.
     - minor
     - Eight 1.25 pF devices of 832 um2 each (28.85 um squares), so that TopMetal1 over each also
       stays under Magic's 30 um slot width.
     - The drc check of ``signoff/wavzero_core.toml`` (the kit's KLayout deck), and Magic's own DRC,
       which fails ``make layout`` on any error.
   * - R11
     - BREAK and SETTLE in cycles were sized for 1 MHz.
     - minor
     - Derived from CLK_HZ, which is fixed at 50 MHz in every build (see S4).
     - Logic bench at 1 and 50 MHz with one build.
   * - R12
     - At 1.8 V the buffer's input pair is out of range and TEST goes to a rail.
     - minor
     - TEST - VREF is printed only where VDD is 2.5 V or more.
     - The top bench.
   * - R13
     - The noise rule was derived at the typical filter pole.
     - minor
     - The budget is the integral, worst at fast.
     - Row noise at fast (67.6 uV).
   * - S1
     - With VDDD off (the radio asleep) only the shifters' fail-safe sets their outputs, and no bench
       ran that state.
     - serious
     - Level shifters whose outputs follow their inputs, so that an input held low by an unpowered
       VDDD domain reads off.
     - The iq bench simulates a second copy with VDDD at 0 V from before the VDD ramp, reports the
       worse current as idd_na, and prints the highest shifter output (project row
       sleep_shifters_off).
   * - S2
     - A dead loop-current copy passes every row.
     - serious
     - The top bench holds TEST at 1.0 V and divides I(TEST) at TM = 10 minus TM = 00 by the loop
       current.
     - Project row copy_ratio (9 to 11) at every corner, met at all three (10.06 to 10.09, whole
       signoff run). The testbus bench also prints the copy in nA at DC.
   * - S3
     - A reference that settles in a wrong state reports a short start-up time.
     - serious
     - The startup bench takes the final value from the conducting operating point at the same
       corner, temperature and supply, and fails when the transient does not end within 1% of it.
     - The startup bench. It caught a first cut whose operating point at slow, 0 C, 1.8 V had
       landed in the zero state (see the design notes).
   * - S4
     - A build-time CLK_HZ cannot hold BREAK and SETTLE over a 1 to 50 MHz tester clock.
     - minor
     - The counts are fixed for 50 MHz (500 and 5000 cycles) in every build, the times are minimums,
       and the tester waits in clock cycles.
     - Logic bench at 1 and 50 MHz with one build.
   * - F1
     - The top transient stops with "timestep too small" where the voltage gate closes onto the
       discharged 100 pF pad (tt, 1216 us), and at fast ngspice steps back behind the controller's
       Icarus process.
     - serious
     - The pad stays the kit's. The kit's model of its secondary diode steps its current and charge
       at about 78 mV of reverse bias, so the top bench starts the pin at 0.5 V (``.ic``, with the
       reason beside it) and runs at reltol 1e-4, that bench only.
     - Rows function_typical, function, copy_ratio and late_vddd_current, met at every corner.
   * - F2
     - The test buffer rests at VDD when off and slews 2.1 V at 0.029 V/us after EN_BUF, so it is
       370 mV high when its gate closes.
     - serious
     - The buffer's output is held at VSS when off, and the mirror node D2 too, which was otherwise
       set by leakage alone and made the operating point fail at slow and 3.6 V. With the gate
       still open the output comes within 1 mV of VREF about 50 us after EN_BUF (top bench, slow).
     - Row test_read_error (TEST at the end of the buffered wait minus the normal-mode VREF, within
       5 mV) from the top bench at every corner, at 2.5 and 3.6 V.
   * - F3
     - Mode changes disturb the core: enabling the buffer lifts VREF by 48 mV (its input device's
       well swings with the tail), and enabling the loop-current copy pulls PG up by 130 mV, which
       drops IP from 13.5 to 1.1 nA.
     - serious
     - The input pair's well is tied to VDD, so the gate sees only the small inversion charge when
       the tail switches. The buffer's tail and bias come from two short devices on PG, so their
       channel charge is about a hundredth of eight long units'. The copy is ten nMOS units of M1
       on NG whose drain is clamped to VSS when off, so nothing on PG or NG switches until SEL_I
       closes. What remains (VREF moves 1.8 mV at tt when SEL_I closes, from the copy's drain
       swing on NG) is covered by the tester's wait of 37500 cycles at 50 MHz in each mode.
     - Row vref_mode_shift (VREF at the end of each mode's wait minus VREF before that mode, within
       1 mV) from the top bench at every corner.
   * - F4
     - After a fast ramp or a brown-out return the kick drove VREFC to 2.8 V and VREF above 2 V.
       At the release ENB led EN, so MOFF3 grounded FOUT while the T-switch still joined it to
       VREF (VREF fell 140 to 180 mV), and the timer released with VREFC 14 to 30% high. On the
       drawn core the brown-out recovery at fast and 0 C read 1598 us.
     - serious
     - The kick is a mirror (MKR, MKN, MINJ) that pulls a limited current from PG only while ARM
       is high, and ARM now falls only when VREFC is near its final value (three 0.3/10 nMOS on
       VREFC against an IP/13 keep string from PG). 2 pF from VDD to PG keeps the pMOS sources
       from conducting hard while the supply steps. The follower's tail is 2 IP, with 6 IP more
       only while ARM is high. A Schmitt trigger reads the timer, and a NAND/NOR interlock closes
       the T-switch after the follower is on and stops the follower only after the switch is
       open. The Schmitt trigger's falling threshold (0.39 V at slow, 0.64 V at fast, design notes)
       lies under the 1.0 V the timer keeps through a dip, so a brown-out return no longer re-arms the follower while
       VREFC is still disturbed.
     - Rows startup, brownout and the project row vref_overshoot_pct (VREF's peak after the ramp
       and after the brown-out return over its final value, at most 10%) at 0 and 70 C with both
       ramps. ``signoff sim`` of the startup bench on the drawn core, commit 545c213: settle
       115 to 588 us (tt), 399 to 878 us (slow), 219 to 497 us (fast); brown-out recovery 403 to
       624, 466 to 554 and 388 to 407 us; overshoot 2.5 to 7.5, 2.6 to 2.9 and 6.6 to 12.2%. The
       overshoot is over its limit at fast with the 10 us ramp (10.2% at 0 C, 12.2% at 70 C) and
       is listed in ``signoff/pending``. The fast, 10 us, 70 C case on the extraction of commit c54062f
       (run again by hand with VREFC, ARM and the enables saved) shows ARM lifted to 2.37 V, VREFC
       reaching 2.22 V at 11 us and then falling without ringing (0.964, 0.871, 0.825 and 0.803 V
       at 30, 60, 111 and 209 us), and the release at 209.6 us with VREFC 0.71% over its final
       value. The overshoot is made while the follower copies VREFC's decay from the kick, and the
       kick's current follows ARM's capacitive lift rather than a fixed limit, so the first part of
       the fix is not complete (see F10). The same commit reads tc_typical 40.2 ppm/C (tc bench,
       tt), precharge_pm_deg 89.5, 90.2 and 89.5 deg at tt, slow and fast (stability
       bench) and 132.2 nA (iq bench, tt), and ``signoff/wavzero_core.toml`` ends SIGNOFF PASS.
   * - F5
     - Devices outside the kit's stated model range (L over 10 um, W over 10 um a finger).
     - serious
     - Series strings of 10 um devices for the pMOS units, the precharge timer's source and the
       buffer's load pair, fingers for the wide devices, and a level shifter with no long
       detector. The TC moved by 0.2 ppm/C at most, so it was not re-centred.
     - ``make range`` (part of ``make all``) checks every hv MOS of the built netlists against the
       kit's stated range and fails on any device outside it; its pytest cases hold a device at each
       end of the range, one past each end, and garbled input.
   * - F6
     - When VDDD falls in a test mode the level shifters' latches hold, and the fail-safe detector
       is too slow for a short dip.
     - serious
     - The latch and its detector are gone. Each shifter's input nMOS pulls a node that two loop
       units of current pull up, so every output follows its input, and an input that falls with
       VDDD turns its output off. In normal mode the node sits at VDD and draws nothing.
     - Project row shifter_off (at most 5 us) from the shifter bench at every corner.
   * - F7
     - Some testbus mismatch samples at slow and 3.6 V reach the core's operating point only
       through the transient fallback, so they give no figure.
     - serious
     - The cause was the level shifters' latches, which have two DC states each: a bench with the
       four shifters replaced by fixed levels converged on all 30 samples. The static shifter of F6
       has one state, and every sample now gives a figure at slow and 3.6 V. On the extracted core,
       the testbus bench's guess for the stack sent other samples to the fallback and was removed;
       two samples still reach one mode only through it (design notes).
     - Row testbus_error with 30 samples at every corner and supply.
   * - F8
     - The vth0 bench extracts the maximum-gm threshold, about 300 mV above the threshold of the
       technique's subthreshold law.
     - minor
     - The vth0 bench fits ln ID against VGS in weak inversion at each temperature, which gives
       eta, and takes VTH where that line reaches K mu Cox (eta - 1) VT^2, with K mu Cox from the
       largest gm of the same low-VDS sweep. The maximum-gm value is printed beside it.
     - Stretch row vth0_tracking: -4.4, -10.4 and +0.1 mV at tt, slow and fast (``signoff sim``
       of the vth0 bench on the schematic); VTH0 0.846, 0.892 and 0.797 V, kappa 1.11, 1.12 and
       1.10 mV/K. The pytest cases recover a synthetic device of known VTH0, eta and kappa within
       1 mV.
   * - D1
     - With VDDD absent and PG not yet biased, the level shifters' input node stays low while VDD
       ramps, so every output follows VDD (1.29 V for about 3 us of a 10 us ramp at tt, 0.72 V for
       135 us of a 1 ms ramp), which enables the test buffer and closes the test gates during the
       core's start.
     - moderate
     - A 20 fF MIM capacitor from VDD to the input node, so that it rides up with VDD until the
       pull-up on PG takes over.
     - Project row shifter_powerup (highest output from the time VDD passes 1.0 V, at most 0.1 V)
       from the iq bench at every corner: 1.6 mV at slow (``signoff sim`` of iq).
   * - F9
     - The startup bench loaded PG with 1 pF to VSS, which stands for pMOS gates that return to VDD
       and acts as a kick that the product does not have. With the whole circuit in its place, start-up
       at slow, 0 C, 10 us ramp took 1470 us against 878 us in CI.
     - serious
     - The startup bench runs the whole circuit in normal mode: the wavzero level, the kit's pad with
       100 pF of tester, VDDD at 0 V and the control pins held low through 2 kohm. The benches that
       keep a core alone (tc, line, noise, the core copies of iq and stability) return their PG
       load to VDD.
     - Rows startup, brownout, vref_overshoot_pct and the new project rows startup_samples and
       startup_current_ua on the whole-circuit bench, met at every corner on the extraction
       (``signoff sim`` of startup, design notes).
   * - F10
     - The kick is the subthreshold current of MKR and MINJ, set by how far CC lifts ARM, so it spans
       decades between corners and is about a nanoamp at slow, 0 C.
     - serious
     - Made and drawn: twelve series MINJ devices on ARM clamped near two thresholds, MKNG lifting
       NG, the keep cut by MKSW after the release, CPGa and CPGb removed. The sense is three 0.3/5
       devices, since with 0.3/10 the kick ended only after the loop had overshot (1.10 uA at slow,
       0 C on the extraction).
     - Rows startup (105 to 301 us) and startup_samples (270 to 362 us over ten samples at slow,
       0 C, 10 us ramp), met on the extraction (design notes).
   * - F11
     - The Schmitt trigger's two stacks conduct while TMR rises through its band, microamps for 100
       to 200 us on every start, and the release kicks VREFC through the T-switch's charge.
     - serious
     - Made and drawn: a three-inverter threshold chain with no feedback, every stage and interlock
       gate fed through its own IP/2 header, and a 1 um T-switch.
     - Project row startup_current_ua (largest VDD current over any 10 us from 50 us after the
       ramp, at most 1 uA): 0.777 uA at slow, 0 C, at most 0.83 uA over the samples, met on the
       extraction (design notes).
   * - F12
     - The extraction makes each rhigh body a net that only capacitors reach, tied to ground by
       1e15 ohm, under ngspice's default pivot tolerance, so operating points start near-singular.
     - serious
     - ``pivtol=1e-18`` in the [spice] options of both configurations, after a comparison of 167
       figures of every bench but top and testbus at the three corners moved none by more than
       2.2e-4 of its value (design notes). The option alone did not cure the stability bench: its
       tail nodeset of 1.78 V, against 1.94 V at fast, 3.6 V, made Newton fail, and it was removed.
     - Row buffer_stability, met at every corner and supply (65.5 to 70.2 deg, ``signoff sim`` of
       stability), and the planted fault tbuf_miller_cap, which fails it at all six conditions.
   * - F13
     - Testbus runs at 3.6 V give no figure with or without F12's option; the fallback transient
       stalls or ends in another core state.
     - serious
     - The bench solves each mode from the settled state before it, by two DC sweeps that walk the
       tester's sequence from the buffer on and the pin held at 1.0 V, and rejects VREF more than
       0.1 mV from VREFC. No second DC state of the core was found.
     - Row testbus_error: 177 of its 180 runs give a figure on this tree, and fast, 3.6 V samples 3,
       9 and 22 do not (``signoff sim`` of testbus). At 3.0 V two of 90 samples give no figure.
       Both are listed in ``signoff/pending``.
   * - F14
     - The top transient at slow, 3.6 V spends most of its steps at the two instants where EN_BUF
       and SEL_V rise, and times out.
     - serious
     - The cause was KLU's stale pivot order at the first short step after long ones, with the
       default pivrel of 1e-3. The top bench sets pivrel=0.1, and the test path's inner nets carry
       estimated wire loads. Every top run ends in 70 to 98 s on one core (design notes).
     - Row test_read_error and the other rows of the top bench, met at every corner and supply.
   * - F15
     - The design notes gave ARM, VREFC and the Schmitt trigger's threshold at fast, 70 C from
       something other than the waveform.
     - minor
     - The notes were corrected from runs of the bench that name them.
     - The design notes, each figure with its run.
   * - F16
     - ``make demo`` ran the test bus with the row's 30 mismatch samples and failed after 38 minutes.
     - moderate
     - The demo runs testbus, iq and top at tt, 3.0 V, nominal only and one run at a time.
     - The wall time of ``make demo`` on a clean clone, to be recorded in the design notes.
