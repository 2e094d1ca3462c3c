# gigue-biquad

gigue-biquad is a fully differential second-order gm-C low-pass channel filter with a 5 MHz cutoff,
for the low-IF receiver of an IHP SG13G2 radio SoC. It runs from one 1.2 V supply on the kit's
sg13_lv devices. A MODE pin changes the inversion coefficient of every transconductor's input pair:
narrow mode runs three unit pairs per side in moderate inversion (IC about 2) for low noise, and wide
mode runs one unit at about twice the tail current in strong inversion (IC about 14) for more than
twice the linear range at the same Gm (IC 2.39 and 14.3 in the cell_dc bench at tt, extracted
gm_cell), so one cutoff serves an 80 mVppd and a 160 mVppd input.

Untrimmed, the cutoff follows the process and temperature from about 3.7 to 6.5 MHz. A calibrated
mode pulls it to 5 MHz: on a rising CAL the tuning loop injects a square tone at CLK / 4 into the
first integrator, compares a replica of the output follower a quarter and three quarters of a tone
period after each rising edge, searches a 7-bit capacitor code on both integrators from the MSB down,
corrects the result in proportion and raises DONE once the filter has settled. Every figure of the
specification is met at the reset code, which gives the untrimmed filter.

```
            +------------------- Gm2 <--------------------+
            |                                             |
 INP/INN --Gm1--> X (C1, CMFB) --Gm3--> Y (C2, CMFB) --+--+--> sf_buf --> OUTP/OUTN
        ^ tone (cal_inject)             ^              |  |
        |                               +----- Gm4 <---+  +--> cal_follower --> detector --> decision
 C1 and C2 are cap_bank: fixed MIM and seven switched cap_unit on code[6:0], all closed by clear
 IREF, MODE --> bias: cascoded PMOS bank, mode-steered shares, VCM divider, mode buffers
 CLK, RSTN, CAL --> tune_ctrl (SystemVerilog): code[6:0], clear, tone, strobes, narrow-mode hold --> DONE
```

Four identical `gm_cell` transconductors (each with its own common-mode feedback amplifier) and two
grounded capacitor-bank pairs form a two-integrator loop with Q = 0.707. Gm2 is crossed and Gm4 is
diode-connected. `bias` turns the 10 uA reference into the cells' tail currents, and `sf_buf` drives
the next stage. The tuning loop adds `cap_bank` on each integrating node side, `cal_inject` on node
X, `cal_follower` (a copy of sf_buf on Y into an on-chip load) with the phase detector `detector` on
its outputs, and the logic `tune_ctrl` (rtl/). doc/sizing.rst explains every size.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V, -20 to 85 C |
| INP, INN | in | from the previous stage, common mode VCM +- 20 mV |
| OUTP, OUTN | out | to 1 pF per side. The calibration does not see this load: with 0.5 pF and 2 pF it set the same codes at slow_hot and fast_cold (doc/records/tune_load.txt) |
| IREF | in | 10 uA into the pin, flat over temperature |
| MODE | in | 0 narrow, 1 wide, CMOS levels; held narrow by the logic from CAL to DONE |
| VCM | out | common-mode reference for the previous stage, no load current: 0.708 VDD from an rppd divider, 24.5 kohm source impedance falling past 2.3 MHz (2 pF of MIM), 0.71 of any supply ripple at 1 kHz and 0.65 at 1 MHz (vcm bench at tt, bias schematic) |
| CLK | in | 20 MHz reference from the SoC, CMOS levels. It must run from CAL until DONE rises, because a stopped clock freezes the tone with its DC current on X and leaves the calibration blocks on. It may stop after DONE |
| RSTN | in | asynchronous active-low reset of the logic. Every bank unit is closed while RSTN is low, which returns the off plates to VSS without a clock. After RSTN with CAL low the code is the untrimmed value 58 and DONE is high, also after a reset in the middle of a calibration |
| CAL | in | a rising edge starts a calibration. It is sampled by CLK, so it stays high for at least three CLK periods, and DONE falls within three periods. A CAL held high through reset calibrates once after the reset with no DONE pulse before it, so CAL tied high calibrates at every power-up (tune_tied in doc/records/tune_tt.txt). The input must stay below -50 dBFS from CAL until DONE rises: a 5 MHz tone at -50 dBFS left the code unchanged at tt (tune_input in doc/records/tune_tt.txt) |
| DONE | out | low from CAL until the code is set, the calibration blocks are off and the output common mode has settled within 5 mV (cal_done_settled) |

One gm_cell is drawn (layout/gm_cell.py, 124 x 123 um), and every bench of the filter simulates its
extracted netlist. The bias block, the follower, the capacitor banks and the calibration blocks are
simulated from their schematics. Each figure below says which.

![gm_cell layout](doc/gm_cell.png)

## Results

The figures come from `signoff run signoff/biquad.toml` in the clean-clone CI run at a36b03a, with the kit's models: the extracted gm_cell
(Magic, capacitance only), the schematics of the other blocks with junction areas, and the
estimated wire loads of netlist/biquad.spice between the blocks. Every row of the specification is
measured on `biquad`, the untrimmed filter at the reset code. The tt columns are at 1.2 V and 27 C
(noise at 85 C). The worst column is over the five locked corners (tt, ss at 1.14 V and ff at
1.26 V, each at -20 and 85 C, with passives moved with the process). Rows without samples are at the
nominal device parameters.

| Row | Narrow, tt | Wide, tt | Worst over corners | Limit |
|---|---|---|---|---|
| Cutoff, untrimmed (MHz) | 4.94 | 4.96 | 3.70 (slow_hot), 6.53 (fast_cold) | 3.5 to 7.0 |
| HD3 at 1 MHz, full scale (dBc) | -48.4 | -50.4 | -45.7 narrow, -47.8 wide (slow_cold) | at most -40 |
| Dynamic range, 1 kHz to 5 MHz at 85 C (dB) | 47.7 | 52.1 | 46.9 narrow, 51.4 wide (slow_cold) | at least 44 and 50 |
| CMFB phase margin, nodes X and Y (deg) | 84.4, 82.7 | 85.1, 83.4 | 80.7 (fast_cold) | at least 55 |
| Start-up settling (us) | 1.00 | 1.08 | 1.28 (slow_hot) | at most 10 |
| Passband gain at 1 MHz (dB) | -2.21 | -2.27 | -2.08 (fast_cold, least margin), -2.49 (slow_hot, lowest) | -6 to 1 |
| Selectivity, 1 MHz over 25 MHz (dB) | 29.1 | 29.6 | tt only | at least 20 |
| Supply power (mW) | | 0.65 | tt only | at most 0.9 |
| Saturation margin, full-scale DC, wide (mV) | | 76.4 | 56.3 (slow_cold), 37.3 (fast_hot) | at least 0 |
| Model HD3 less transistor HD3, 1 MHz, full scale (dB) | | +0.48 (model -49.96, transistors -50.43) | tt only | within 2 |
| Output common-mode excursion at a mode change (mV) | 14.8 (to narrow) | 11.3 (to wide) | 17.5 (fast_cold) | at most 50 |

Rows sampled over mismatch (30 fixed-seed samples each, extracted gm_cell):

| Row | Corners | Narrow | Wide | Limit |
|---|---|---|---|---|
| Cutoff, mean - 3 sigma and mean + 3 sigma (MHz) | slow_hot, fast_cold | 3.680, 6.576 | 3.678, 6.580 | 3.5 to 7.0 |
| Cutoff sigma over mean (%) | slow_hot, fast_cold | 0.23, 0.31 | 0.19, 0.24 | at most 0.7 |
| Output offset, mean +- 3 sigma, largest magnitude (mV) | tt, slow_cold, fast_hot | 9.5 | 11.1 | at most 30 |

Calibrated mode (the tune bench of the clean-clone CI run, recorded in doc/records/tune_corners.txt;
`make tune-corners` runs the same bench:
one calibration from power-up with tune_ctrl in d_cosim and the MODE pin high, then an .ac at the
code it set; extracted gm_cell, schematics of the other blocks). These rows are the project's own:
5 MHz -+3 % in both modes, the calibration at most 25 us and the output common mode at DONE within
5 mV of its settled level. doc/tables/calibrations.rst, generated from that record, holds the same
figures with the search results.

| Corner | Search | Code | Narrow (MHz) | Wide (MHz) | Calibration (us) | Output CM at DONE (mV) |
|---|---|---|---|---|---|---|
| tt | 43 | 55 | 5.030 (+0.6 %) | 5.045 (+0.9 %) | 12.97 | 0.13 |
| slow_cold | 41 | 53 | 5.126 (+2.5 %) | 5.146 (+2.9 %) | 12.97 | 0.10 |
| slow_hot | 2 | 12 | 5.105 (+2.1 %) | 5.098 (+2.0 %) | 12.97 | 0.18 |
| fast_cold | 96 | 112 | 4.951 (-1.0 %) | 4.956 (-0.9 %) | 12.97 | 0.10 |
| fast_hot | 42 | 54 | 4.908 (-1.8 %) | 4.877 (-2.5 %) | 12.97 | 0.18 |

The residual runs from -2.5 % (fast_hot, wide) to +2.9 % (slow_cold, wide), 0.07 % inside the row. The aim of 5 MHz -+1.5 % (rows cal_cutoff_narrow_aim and
cal_cutoff_wide_aim) is missed, and both rows stand in `signoff/pending`: the lock's error still moves
by about 3 % from the slow corners to the fast ones, which no correction in proportion takes out, and
three attempts at it are recorded in doc/failures.rst. The detector's residual offset is 0.06 mV at
three sigma of 30 samples at tt (limit 0.4 mV), and with CAL low the injector, the replica follower
and the detector draw at most 22 nA, 120 nA and 143 nA (fast_hot, leakage). Held at code 0 and at
code 127, the detector reads too fast and too slow in every vote at the five corners (detector_ends).

The conditions of the port table rest on records of `make tune-records` (doc/records): with 0.5 pF and
2 pF on each output in place of 1 pF the calibrations at slow_hot and fast_cold set the same codes
(tune_load.txt), a 5 MHz tone at -50 dBFS on the input left the code at tt unchanged (55), and a CAL
tied high from power-up calibrated once, to the same code, 12.95 us after the reset's release
(tune_tt.txt). Within a calibration every off plate sits at VSS: after an MSB step the detector's
difference is within 0.010 code of the same code held from power-up from the first vote on, and it
moves by at most 0.031 code over 20 us (`make plate-steps` at slow_hot, plate_steps.txt).

The code tracks no temperature. At the code of a calibration at tt (55) the cutoff moves -0.29 %/K near -20 C and -0.27 (narrow) to -0.28 (wide) %/K near 85 C (tune_drift
in doc/records/tune_tt.txt), so after a calibration at slow_cold, 0.07 % inside the row, a few tenths
of a kelvin reach its edge, and at tt about 7 K. Calibrate at every receiver wake-up, and again
whenever the die may have moved by a kelvin.

A 300-sample run of the cutoff (`make cutoff-samples`, extracted gm_cell) and of the offset (`make
offset-samples`) were made on the filter before this revision, whose CMFB tails had their own bias
shares and whose route estimates were shorter: mean -+ 3 sigma of the cutoff from 3.666 to 6.642 MHz,
and an offset sigma of 3.15 mV (narrow) and 4.12 mV (wide) at tt. They were not rerun. The crossings
of process, supply, temperature and passives are recorded in doc/crossings.rst for that filter too.

One cell (cell_dc bench, tt, extracted): Gm 201 uS in narrow and 202 uS in wide mode, IC 2.4 and
14.3, linear range 57 and 128 mV (2.25 times). The drawn cell alone (`signoff run
signoff/gm_cell.toml`) passes DRC, LVS and its CMFB row, 78.7 degrees least at fast_cold with each
output carrying half of node Y, and ends in SIGNOFF PASS. The filter's `signoff run` ends in SIGNOFF
OPEN: every row of the specification is met at every corner, with the calibrated mode's rows (but the
-+1.5 % aim), the detector's end rows and the logic's bench, reset test and flow, and
`signoff/pending` holds the two aim rows and the trim search that comes with the mismatch closure.
The planted faults are caught: the unit switches on the wrong mode polarity by cutoff_wide, the tail
sink typed with its diode's size by cutoff_narrow, the correction without its added half by
tune_rtl_failures, the detector's decision held low by detector_ends_low, and the band tie bars drawn
without diffusion by the project's LU.b measure.

Only SIGNOFF PASS is signed off. What is still open stands in `signoff/pending`, which CI prints.
The user's view of the IP, with its curves, is doc/datasheet.rst.

## Model

model/ holds the Verilog-A model: each gm_cell gives G1 v - G3 v^3 with its output conductance and
capacitances, and the follower a gain with a cubic term. The `model` bench fits them at each corner
to sweeps of the extracted cell and the follower schematic and compares the model filter's HD3 with
the transistor filter's in the same run. doc/model.rst gives the equations, the fit and the long
records (HD3 against amplitude and frequency, two-tone IM3) made with `make model-records`.

## Logic

rtl/tune_ctrl.sv is the tuning loop's sequencer and search, in synthesisable SystemVerilog. A rising
CAL (seen through a two-flop synchroniser) turns the calibration blocks on, closes every bank unit
for the first tone period and waits four tone periods. The code is then searched from the MSB down:
each trial code settles for three tone periods, and its bit follows the first five of at most nine
decisions to agree, taken alternately with the detector's inputs swapped and the sense undone. The
truncated result s is corrected to c = s + ((K (s + N0) + H + 512) >> 10), clamped to 0..127 with
`clamped` raised, and DONE rises DONE_WAIT clock periods after the calibration blocks turn off.

| Parameter | Value | Meaning |
|---|---|---|
| RESET_CODE | 58 | the untrimmed code, which RSTN restores |
| START_PERIODS, SETTLE_PERIODS | 4, 3 | tone periods before the search and after each trial code |
| K, N0, H | 70, 109, 1960 | the correction, chosen in doc/sizing.rst from the five corners' calibrations |
| DONE_WAIT | 16 | clock periods from calen's fall to DONE |

Its self-checking testbench (benches/tune_ctrl_tb.sv) runs three copies around a model of the
filter's phase: every target code from below 0 to above 127, every search result's correction against
a reference in real arithmetic, the early-ending vote against a majority of nine under noise and
offset, CAL again during a calibration, CAL held high through reset, RSTN mid-run, and CAL and RSTN
with the clock stopped. A reset test (benches/tune_ctrl_reset_tb.sv) counts unknown outputs during
and after reset. Both run in Icarus through `measure/tune_rtl.py` (the tune_rtl bench, rows
tune_rtl_failures and tune_reset_unknowns, 0 and 0), and the planted fault correction_truncated (the
correction without its added half) is caught there. rtl/tune_cosim.sv wraps the module for ngspice's
d_cosim.

`make flow` takes tune_ctrl through the kit's stock OpenROAD flow (flow/config.mk, a 50 ns clock with
a 5 % derate at the slow and fast Liberty corners, about 1.5 minutes on 2 cores), and the tune_flow
bench reads the routed DRC and the worst setup and hold slack from its results: 0 violations,
+29.46 ns setup and +0.127 ns hold (fast corner) in the run of doc/sizing.rst. The routed block is
157 x 157 um with 438 cells and 42 flip-flops.

![tune_ctrl routed](doc/tune_ctrl.png)

## Commands

```
make sim      # the filter at tt: cutoff, HD3 and passband gain in both modes
make check    # everything CI runs: netlists, GDS, rule script, the logic's flow, pytest, both signoff runs
```

Both install the Python packages of requirements.txt with pip first. `make sim` names each bench as
it starts it, with its usual run time. `.ci/run` runs `make check`, prints the open items and its own
wall and CPU time. Runs outside CI, each recorded in doc/:

| Target | Record |
|---|---|
| `make crossings` | doc/crossings.rst |
| `make cutoff-samples` | the 300-sample cutoff record, here and in doc/sizing.rst |
| `make variance-split` | the cutoff's mismatch variance by device group, doc/sizing.rst |
| `make ekv` | the device parameters of doc/sizing.rst |
| `make layout-plot` | doc/gm_cell.png from the GDS |
| `make model-records` | the model's HD3 and IM3 sweeps with transistor points, doc/model.rst |
| `make offset-samples` | the 300-sample offset record of the datasheet |
| `make datasheet` | doc/plots and doc/tables from the last `signoff run` and the records above |
| `make lock-terms` | the tuning loop's lock split into its terms, and the cutoff at every code, at the five corners: doc/records/lock_terms.txt and CORNER_cutoff_MODE.txt |
| `make tune-corners` | one calibration a corner, as CI runs it: doc/records/tune_corners.txt |
| `make correction` | the correction's K and H from the two records above: doc/records/correction.txt |
| `make tune-records` | calibrations with 0.5 and 2 pF on the outputs (slow_hot, fast_cold), with CAL tied high, with a -50 dBFS 5 MHz input tone, and the drift at a calibrated code (tt): doc/records/tune_load.txt and tune_tt.txt |
| `make noise-codes` | the noise rows at the calibrated codes of slow_hot and fast_cold: doc/records/noise_codes.txt |
| `make plate-steps` | the detector's difference after MSB code steps and over a 20 us hold: doc/records/plate_steps.txt |
| `make detector-noise` | the decision noise per vote, doc/sizing.rst |
| `make calibrated-tables` | doc/tables/calibrations.rst, lock_terms.rst and loads.rst from doc/records |
| `make flow-plot` | doc/tune_ctrl.png from the routed logic |

CI time, clean-clone runs of `.ci/run` on 8 cores with an empty HOME and nothing else on the machine, 2026-12-26: 1326 s wall and 7563 s of CPU (126 CPU-minutes, user and system, children included) at a36b03a, and 1370 s and 7843 s at 4ccce0a. The five calibration transients (trapezoidal rule, 2 ns step ceiling, about 9 minutes a corner on one thread), the detector's end bench and its fault at five corners, and the sampled rows set it. On 2 cores the CPU time bounds the wall time near 65 minutes, inside CI's 120.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command (required); it runs every bench at every corner and judges each row |
| ngspice 45 | all simulation, with the kit's PSP models through OSDI |
| OpenVAF | compiles the Verilog-A model (`make model`) |
| xschem | netlists the leaf schematics (`make netlist`) |
| KLayout 0.30 (Python module `klayout`) | draws gm_cell from the kit's PCells, the rule script, the layout plot; signoff runs the kit's DRC with it |
| Magic and Netgen | extraction and LVS, run by signoff |
| IHP SG13G2 kit | at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) |
| Python 3 with numpy, scipy, matplotlib, pytest, klayout | measurement and layout scripts and their tests |
| Icarus Verilog 13 | the logic's testbenches, and the logic inside ngspice through d_cosim |
| OpenROAD-flow-scripts with Yosys and OpenROAD (`$FLOW_HOME`, default /opt/orfs/flow) | the kit's stock flow for tune_ctrl (`make flow`), read by the tune_flow bench |
| GNU make | the build |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics gm_cell, bias, sf_buf, cap_unit, cap_bank, cal_inject, cal_follower and the detector's leaves (det_*), drawn in xschem |
| rtl/ | tune_ctrl and its d_cosim wrapper |
| flow/ | the stock OpenROAD flow's configuration and constraints for tune_ctrl |
| netlist/ | `biquad.spice` and `detector.spice`, the hand-written levels above the leaves (`biquad_core`, `biquad_cal`, `biquad`, `detector`, wire loads) |
| model/ | the Verilog-A modules and the model filter's netlist |
| layout/ | `gm_cell.py`, which draws the cell; `rules.py`, the project's LU.b and wide-metal spacing measure; `plot.py` |
| benches/ | ngspice testbenches, one per bench of the signoff configurations |
| measure/ | Python scripts that turn a bench's records into figures |
| tests/ | pytest tests of the scripts, their cases, and the planted fault patches |
| signoff/ | the two configurations (the filter, the drawn cell), their locked limits (equal copies) and the open items |
| records/ | configurations and scripts for the runs outside CI |
| doc/ | the datasheet with its plots and generated tables, sizing, model, design review, crossings and design failure notes, the layout plots; doc/records holds the records of the runs outside CI, each with the command that wrote it |
