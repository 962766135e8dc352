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
- **Top transient stops at the gate closing.** At tt and fast the top bench stops with "timestep too small"
  at 1216 us, where SEL_V closes the gate between the test buffer and the discharged 100 pF pad. At slow it
  completes (VREF 0.851 V, copy ratio 9.75). Scratch runs narrowed it down: the stop also happens with
  PWL sources in place of the controller, and goes away with the pad removed, with only the pad's secondary
  protection diode removed, or with a stand-in test buffer. Removing tt, bv or rs from a copy of that diode
  model also lets it pass, while reltol, trap, tmax, gmin, vntol, abstol, rshunt, trtol and chgtol did not
  help. At fast the same event shows up as a time-reversal error in the Icarus shim. Not fixed yet, and the
  rows stay in signoff/pending.
- **Test-buffer output off target with the gate open.** 100 us after EN_BUF, with SEL_V still open, the
  buffer output sat at 1.26 V against a VREF of 0.886 V (internal node d2 at 19 mV, top bench scratch run
  at tt). Closing the gate then pulls TEST hard and VREF dips about 7 mV. Not fixed yet; listed.
- **pMOS length beyond the model range.** The pMOS units are 20 um long, while the kit states model
  validity up to 10 um. A series pair of 10 um devices gave the same line figure within 4% in a scratch
  run. The units stay at 20 um for now.

## Run time

On a clean clone with an empty HOME, `.ci/run` took 3 min 29 s of wall time on 8 cores (19 min of CPU),
of which the spec check of `signoff run signoff/wavzero.toml` took 202 s. Its longest single run was the
top bench at slow, about 54 s (the time from each run's deck to its log). An earlier whole run on the
work tree took 18 min 54 s, because the top bench at fast then ran into its 15-minute limit instead of
stopping early. The limit is now 8 minutes.
