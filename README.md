# Wavzero

Wavzero is a resistorless, sub-microwatt voltage reference for the always-on domain of a low-power
radio on IHP SG13G2. Its output VREF is the threshold voltage of an sg13_hv nMOS extrapolated to
absolute zero. It biases the radio's wake-up LDO and crystal oscillator, and a test bus lets a
production tester read VREF or a copy of the loop current as a process monitor. It runs on sg13_hv
MOS from 1.8 to 3.6 V over 0 to 70 C.

A beta-multiplier loop uses an nMOS in strong-inversion triode (MR1) in place of its resistor, with
MR1's gate on the unfiltered output VREFC. The loop current IP feeds a diode-connected nMOS M4 and
two source-coupled pairs, whose sized PTAT term cancels the slope of the threshold. An rhigh and
cap_cmim low-pass gives VREF. A start-up kicks the loop on every supply rise and draws only leakage
once it conducts, and a precharge follower drives VREF to VREFC until a timer releases it.

```
 VDD 1.8..3.6 V
   |
 startup --ARM--> loop (M1, M2 x8, MR1, pMOS mirror) --PG/NG--> stack (M4, M3/M6, M5/M7) --VREFC--+--> MR1 gate
   |                                                                                              |
   +--ARM--> precharge (follower VREFC -> VREF, timer release through a T-switch) ---+            |
                                                                                    v            v
                                                           VREF <-- filter (rhigh, 2 x cap_cmim) <-+
                                                             |
                                                           tbuf (two-stage Miller, off in normal mode)
                                                             |
                                     PG --> tmux (x10 loop-current copy, two TGs) --> TEST (analog pad, 100 pF)
                                                             ^
 VDDD 1.2 V: CLK RST_N TM[1:0] --> wavzero_ctrl --> 4 x lshift (fail-safe) --> EN_BUF SEL_V EN_IMIR SEL_I
```

## Results

RESULTS_TABLE

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 1.8 to 3.6 V, always on |
| VSS | ground | |
| VDDD | supply | 1.2 V core supply of the control inputs, may be off in normal mode |
| VREF | output | filtered reference, gate loads only (2 pF in every bench) |
| TEST | inout | to the padres node of sg13g2_IOPadAnalog |
| EN_BUF, SEL_V, EN_IMIR, SEL_I | input | VDDD domain, active high, from wavzero_ctrl |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (startup, loop, stack, precharge, filter, tbuf, tmux, lshift), netlisted by make into build/xschem |
| spice/ | wavzero_core.spice and wavzero.spice, the levels above the leaves |
| rtl/ | wavzero_ctrl.sv, the test-mode sequencer |
| benches/ | one ngspice deck for each bench of signoff/wavzero.toml |
| scripts/ | VTH0 extraction and its bench, the logic bench runner |
| signoff/ | wavzero.toml, the locked wavzero.limits.toml, and pending |
| tests/ | pytest cases, logic benches, cases/ for inputs we write |
| doc/ | design review table and design notes |

## Running it

The project needs ngspice 45, xschem, Icarus Verilog, Python 3 with numpy, scipy and pytest, the
IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off tool (`signoff help`). Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the list in signoff/pending.

The whole circuit at the typical corner (VREF, supply current and the test-bus readings):

    make demo

The tests (pytest, then `signoff run signoff/wavzero.toml` whole):

    make test
