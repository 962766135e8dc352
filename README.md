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
path's schematics ("extracted"). Every figure comes from the clean-clone CI run of commit 89bf0c9
(`.ci/run` with an empty HOME on 8 cores, exit 0 after 1938 s), whose circuits and benches are those
of this tree: `signoff run signoff/wavzero_core.toml` ended SIGNOFF PASS and `signoff run
signoff/wavzero.toml` ended SIGNOFF OPEN with 23 of 28 items passed and every failure on
signoff/pending. signoff gives the test-bus row no figure while a run is missing, so its statistics
were computed from that run's logs: with scripts/sample_stats.py for the four conditions where every
sample gave a figure, and with the same formula (mean, and sigma with n - 1) over the 29 samples of
the other two, which that script refuses. The startup bench runs the whole circuit in normal
mode with the kit's pad (design review F9). Corners: tt (3.0 V, 27 C), slow (ss, 1.8 V, 0 C, high R
and C) and fast (ff, 3.6 V, 70 C, low R and C). Rows marked "project row" are the project's own.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| temperature coefficient, 0 to 70 C at 2.5 V | at most 150 ppm/C | 47.1 ppm/C | fast | met (extracted) |
| temperature coefficient at typical (stretch) | at most 60 ppm/C | 40.2 ppm/C | tt | met (extracted) |
| core alone, temperature coefficient | at most 150 ppm/C | 47.1 ppm/C | fast | met (extracted, wavzero_core configuration) |
| line sensitivity, 1.8 to 3.6 V at 27 C | at most 3000 ppm/V | 2137 ppm/V | fast | met (extracted) |
| output noise, 1 kHz to 10 MHz | at most 150 uV rms | 66.1 uV rms | fast | met (extracted) |
| start-up to 1%, 10 us and 1 ms ramps, 0 and 70 C, whole circuit | at most 1000 us | 300.6 us (12 runs, 105.2 to 300.6 us) | slow, 10 us, 0 C | met (extracted) |
| start-up over 10 mismatch samples, slow, 0 C, 10 us (project row) | at most 1000 us | 361.6 us (10 samples, 269.9 to 361.6 us) | slow, sample 5 | met (extracted) |
| brown-out recovery (project row) | at most 1000 us | 507.9 us (12 runs, 146.2 to 507.9 us) | tt, 1 ms, 0 C | met (extracted) |
| VREF overshoot after the ramp and after the brown-out return (project row) | at most 10% | 8.28% | fast, 10 us, 70 C | met (extracted) |
| VDD current over any 10 us during the start (project row) | at most 1 uA | 0.777 uA (0.828 uA over the 10 slow samples) | slow, 10 us, 0 C | met (extracted) |
| test-bus error, mean and 3 sigma of 30 samples | within 5 mV | -2.12 mV over the four conditions with every sample; -2.13 mV over the 29 samples with a figure | slow, 2.5 V; tt, 2.5 V | unmet: 178 of 180 runs give a figure, and the row is met where they do (extracted). Fast 3.6 V sample 21 stops its walk with "timestep too small" at a pad diode, and tt 2.5 V sample 24 sits in a fallback until the 30-minute time-out. Listed in signoff/pending: which samples fail moves with small changes and the cause is not found |
| VREF shift on entering a test mode | within 1 mV | -0.00002 mV | slow, 3.6 V | met (extracted) |
| supply current, normal mode, 3.0 V, 27 C | at most 200 nA | 130.6 nA | tt | met (extracted) |
| shifter outputs off after VDDD falls (project row) | at most 5 us | 1.73 us | tt | met (extracted) |
| shifter outputs once VDD passes 1.0 V at power-up (project row) | at most 0.1 V | 6.8 mV | fast | met (extracted) |
| shifter outputs in normal mode (project row) | at most 0.1 V | 2.5 uV | fast | met (extracted) |
| VREF minus extracted VTH0 (stretch) | within 15 mV | -10.4 mV | slow | met (extracted) |
| whole circuit, VREF | 0.75 to 1.35 V | 0.797 V (0.841 V at tt, 0.882 V at slow) | fast | met (extracted) |
| loop-current copy over IP (project row) | 9 to 11 | 10.33 (10.326 to 10.335 over the corners) | tt | met (extracted) |
| VDD current with VDDD ramped late (project row) | at most 200 nA | 167.1 nA | fast | met (extracted) |
| VREF shift over each test mode's wait (project row) | within 1 mV | -0.45 mV | slow | met (extracted) |
| TEST in buffered mode minus normal-mode VREF (project row) | within 5 mV | 0.26 mV | slow, 3.6 V | met in all 6 runs (extracted) |
| test buffer phase margin, pad through the mux and unloaded | at least 45 deg | 65.5 deg | fast, 3.6 V | met in all 6 runs (extracted) |
| precharge follower phase margin | at least 45 deg | 89.8 deg | fast | met (extracted) |
| controller bench failures and unknowns after reset | 0 | 0 and 0 | RTL | met |
| Verilog-A model agreement | at most 2 mV | | | not built, listed in signoff/pending: the Verilog-A model through OpenVAF is not written yet, so the model bench does not exist |
| controller through the stock OpenROAD flow | no violations, no negative slack | | | not built, listed in signoff/pending: the controller has not been through the stock OpenROAD flow yet, so the flow bench does not exist |

The iq bench runs a copy of the core on its own supply, which draws 130.6 nA at tt. The top bench powers the circuit up, ramps VDDD late with RST_N high, then takes it through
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
