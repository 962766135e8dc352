Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases by hand with the kit's
numbers. A second reading added four cases (S1 to S4). Each case below names the failing case, how
serious it is, what was changed, and the run that covers it. Figures quoted here come from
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
     - Not yet covered: the core is not drawn. Listed in ``signoff/pending`` as the drawn core.
   * - R2
     - The supply budget undercounted the core (3 IP in M4, 5 IP in the pairs).
     - serious
     - The stack carries 8 IP (2 IP in M4, 3 IP in each tail) and the loop 2 IP, with IP about
       13 nA at typical.
     - Row iq; the iq bench prints the loop, stack, start-up and precharge currents beside idd_na.
   * - R3
     - A test buffer on the sigma budget fails about one seed in five with 30 samples.
     - serious
     - Sigma under 0.9 mV in the test buffer's sizing.
     - Row testbus_error (30 samples at every corner and supply). The two 200-sample runs outside CI
       are not run yet.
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
       idd_vddd_late_na (project row late_vddd_current, measured at slow only so far).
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
     - Two 5 pF devices of 3330 um2 each.
     - The filter schematic. The KLayout DRC check waits for the drawn core.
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
     - Fail-safe level shifters whose outputs read off without VDDD.
     - The iq bench simulates a second copy with VDDD at 0 V from before the VDD ramp, reports the
       worse current as idd_na, and prints the highest shifter output (project row
       sleep_shifters_off).
   * - S2
     - A dead loop-current copy passes every row.
     - serious
     - The top bench holds TEST at 1.0 V and divides I(TEST) at TM = 10 minus TM = 00 by the loop
       current.
     - Project row copy_ratio (9 to 11) at every corner, measured at slow only so far because the top
       transient stops at tt and fast. The testbus bench also prints the copy in nA at DC.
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
