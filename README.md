# Wavzero

Wavzero is a resistorless, sub-microwatt voltage reference for the always-on domain of a low-power
radio on IHP SG13G2. Its output VREF is the threshold voltage of an sg13_hv nMOS extrapolated to
absolute zero. It biases the radio's wake-up LDO and crystal oscillator, and a test bus lets a
production tester read VREF or a copy of the loop current as a process monitor. It runs on sg13_hv
MOS from 1.8 to 3.6 V over 0 to 70 C.

A beta-multiplier loop uses an nMOS in strong-inversion triode (MR1) in place of its resistor, with
MR1's gate on the unfiltered output VREFC. The loop current IP feeds a diode-connected nMOS M4 and
two source-coupled pairs, whose sized PTAT term cancels the slope of the threshold. An rhigh and
cap_cmim low-pass gives VREF. While the loop is off, a start-up pulls a limited current from PG
until VREFC is near its final value, and then draws only its keep current of about 1.6 nA. A
precharge follower drives VREF to VREFC until a timer, read by a Schmitt trigger, releases it. The
T-switch between the follower and VREF opens before the follower is turned off.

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
                                     NG --> tmux (x10 nMOS copy of M1, two TGs) --> TEST (analog pad, 100 pF)
                                                             ^
 VDDD 1.2 V: CLK RST_N TM[1:0] --> wavzero_ctrl --> 4 x lshift (fail-safe) --> EN_BUF SEL_V EN_IMIR SEL_I
```

## Results

The core is drawn, so every row below simulates its capacitance-only extraction together with the test
path's schematics ("extracted"). Figures come from the clean-clone CI run of commit 91b1bc1
(`signoff run signoff/wavzero.toml`, which ended SIGNOFF OPEN, design notes), except the start-up
rows, which come from `signoff sim` of the startup bench on this tree. That bench now runs the whole
circuit in normal mode with the kit's pad (design review F9). Corners: tt (3.0 V,
27 C), slow (ss, 1.8 V, 0 C, high R and C) and fast (ff, 3.6 V, 70 C, low R and C). Rows marked
"project row" are the project's own.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| temperature coefficient, 0 to 70 C at 2.5 V | at most 150 ppm/C | 47.0 ppm/C | fast | met (extracted, CI) |
| temperature coefficient at typical (stretch) | at most 60 ppm/C | 40.2 ppm/C | tt | met (extracted, CI) |
| core alone, temperature coefficient | at most 150 ppm/C | 47.0 ppm/C | fast | met (extracted, wavzero_core configuration, CI) |
| line sensitivity, 1.8 to 3.6 V at 27 C | at most 3000 ppm/V | 2159 ppm/V | fast | met (extracted, CI) |
| output noise, 1 kHz to 10 MHz | at most 150 uV rms | 62.2 uV rms | fast | met (extracted, CI) |
| start-up to 1%, 10 us and 1 ms ramps, 0 and 70 C, whole circuit | at most 1000 us | 1467 us | slow, 10 us, 0 C | unmet, and 4 of 12 runs give no figure (extracted, signoff sim), listed in signoff/pending |
| start-up over 10 mismatch samples, slow, 0 C, 10 us (project row) | at most 1000 us | 1865 us | slow | unmet, and 4 samples give no figure (extracted, signoff sim), listed in signoff/pending |
| brown-out recovery (project row) | at most 1000 us | 480 us | tt, 70 C | met where measured, 4 of 12 runs give no figure (extracted, signoff sim), listed in signoff/pending |
| VREF overshoot after the ramp and after the brown-out return (project row) | at most 10% | 8.02% | fast, 70 C | met where measured, 4 of 12 runs give no figure (extracted, signoff sim), listed in signoff/pending |
| VDD current over any 10 us during the start (project row) | at most 1 uA | 8.02 uA | fast, 70 C | unmet (extracted, signoff sim), listed in signoff/pending |
| test-bus error, mean and 3 sigma of 30 samples | within 5 mV | | | unmet: 19 of 180 runs give no figure (extracted, CI), listed in signoff/pending |
| VREF shift on entering a test mode | within 1 mV | -0.0002 mV | fast, 2.5 V | met (extracted, CI) |
| supply current, normal mode, 3.0 V, 27 C | at most 200 nA | 132.2 nA | tt | met (extracted, CI) |
| shifter outputs off after VDDD falls (project row) | at most 5 us | 1.71 us | tt | met (extracted, CI) |
| shifter outputs once VDD passes 1.0 V at power-up (project row) | at most 0.1 V | 14.0 mV | fast | met (extracted, CI) |
| shifter outputs in normal mode (project row) | at most 0.1 V | 2.5 uV | fast | met (extracted, CI) |
| VREF minus extracted VTH0 (stretch) | within 15 mV | -10.4 mV | slow | met (extracted, CI) |
| whole circuit, VREF | 0.75 to 1.35 V | 0.797 V (0.841 V at tt, 0.882 V at slow) | fast | met (extracted, CI) |
| loop-current copy over IP (project row) | 9 to 11 | 10.33 | every corner | met (extracted, CI) |
| VDD current with VDDD ramped late (project row) | at most 200 nA | 169.1 nA | fast | met (extracted, CI) |
| VREF shift over each test mode's wait (project row) | within 1 mV | 0.76 mV | slow | met (extracted, CI) |
| TEST in buffered mode minus normal-mode VREF (project row) | within 5 mV | 0.29 mV | slow, 2.5 V | met in 5 of 6 runs; slow 3.6 V did not end in 8 minutes (extracted, CI), listed in signoff/pending |
| test buffer phase margin, pad through the mux and unloaded | at least 45 deg | 66.6 deg | fast, 2.5 V | met in 3 of 6 runs; no operating point at slow and at fast 3.6 V (extracted, CI), listed in signoff/pending |
| precharge follower phase margin | at least 45 deg | 89.5 deg | fast | met (extracted, CI) |
| controller bench failures and unknowns after reset | 0 | 0 and 0 | RTL | met (CI) |
| Verilog-A model agreement | at most 2 mV | | | not built |
| controller through the stock OpenROAD flow | no violations, no negative slack | | | not built |

The iq bench runs a copy of the core on its own supply, which draws 132.2 nA at tt. The top bench powers the circuit up, ramps VDDD late with RST_N high, then takes it through
TM = 01, 10 and back to 00 under the controller. The tester waits 37500 cycles of its 50 MHz clock
(750 us) in each mode before it reads.

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 1.8 to 3.6 V, always on |
| VSS | ground | |
| VDDD | supply | 1.2 V core supply of the control inputs, may be off in normal mode |
| VREF | output | filtered reference, gate loads only (2 pF in every bench) |
| TEST | inout | to the padres node of sg13g2_IOPadAnalog |
| EN_BUF, SEL_V, EN_IMIR, SEL_I | input | VDDD domain, active high, from wavzero_ctrl |

## Layout

The core (start-up, loop, stack, precharge and filter) is drawn as one cell, wavzero_core, by the
Magic script layout/wavzero_core.tcl with the kit's device generators. It measures 31957 um2, is clean
in the kit's KLayout deck and in Magic's own, and matches its schematic in LVS. `make layout` builds the
GDS in build/layout and the picture below.

![wavzero_core layout](doc/wavzero_core_layout.png)

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (startup, loop, stack, precharge, filter, tbuf, tmux, lshift) and wavzero_core, the schematic that holds the five core blocks, netlisted by make into build/xschem |
| spice/ | wavzero.spice, the level above the core and the test path |
| layout/ | the Magic script of the core and its GDS post-step |
| rtl/ | wavzero_ctrl.sv, the test-mode sequencer |
| benches/ | one ngspice deck for each bench of signoff/wavzero.toml, and crossings.toml for the runs outside CI |
| scripts/ | VTH0 extraction and its bench, the model-range check, mismatch statistics, the logic bench runner |
| signoff/ | wavzero.toml and wavzero_core.toml, their locked limits, and pending |
| tests/ | pytest cases, logic benches, cases/ for inputs we write (planted faults in cases/faults) |
| doc/ | design review table, design notes and the layout picture |

## Running it

The project needs ngspice 45, xschem, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE),
Icarus Verilog, Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and
`signoff`, the project's sign-off tool (`signoff help`). Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

The whole circuit at the typical corner and 3.0 V with nominal devices (the test-bus readings,
supply current and the top bench's VREF), one simulation at a time. The testbus and iq steps take
about 2.5 minutes on one core. The rows' mismatch samples run only in `make test`.

    make demo

The tests (pytest, then `signoff run` whole on signoff/wavzero_core.toml and signoff/wavzero.toml):

    make test

Runs too long for CI, whose results go in the design notes: `make crossings`, `make testbus_200` and
`make tc_30`.
