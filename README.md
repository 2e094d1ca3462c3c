# gigue-biquad

gigue-biquad is a fully differential second-order gm-C low-pass channel filter with a 5 MHz cutoff,
for the low-IF receiver of an IHP SG13G2 radio SoC. It runs from one 1.2 V supply on the kit's
sg13_lv devices. A MODE pin changes the inversion coefficient of every transconductor's input pair:
narrow mode runs three unit pairs per side in moderate inversion (IC about 2) for low noise, and wide
mode runs one unit at 2.3 times the tail current in strong inversion (IC about 14) for more than
twice the linear range at the same Gm, so one cutoff serves an 80 mVppd and a 160 mVppd input.

```
            +------------------- Gm2 <--------------------+
            |                                             |
 INP/INN --Gm1--> X (C1, CMFB) --Gm3--> Y (C2, CMFB) --+--+--> sf_buf --> OUTP/OUTN
                                        ^              |
                                        +----- Gm4 <---+
 IREF, MODE --> bias: cascoded PMOS bank, mode-steered shares, VCM divider, mode buffers
```

Four identical `gm_cell` transconductors (each with its own common-mode feedback amplifier) and two
grounded MIM pairs form a two-integrator loop with Q = 0.707. Gm2 is crossed and Gm4 is
diode-connected. `bias` turns the 10 uA reference into the cells' tail and CMFB currents, and
`sf_buf` drives the next stage. doc/sizing.rst explains every size.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V, -20 to 85 C |
| INP, INN | in | from the previous stage, common mode VCM +- 20 mV |
| OUTP, OUTN | out | to 1 pF per side |
| IREF | in | 10 uA into the pin, flat over temperature |
| MODE | in | 0 narrow, 1 wide, CMOS levels |
| VCM | out | common-mode reference for the previous stage, no load current |

## Results

All figures are from the schematic netlists (xschem leaves, hand-written top level, estimated wire
loads), simulated by `signoff run signoff/biquad.toml` with the kit's models. The tt column is at
1.2 V and 27 C (noise at 85 C). The worst column is over the five locked corners (tt, ss at 1.14 V
and ff at 1.26 V, each at -20 and 85 C, with passives moved with the process).

| Row | Narrow, tt | Wide, tt | Worst over corners | Limit |
|---|---|---|---|---|
| Cutoff (MHz) | 4.84 | 4.87 | 3.58 (slow_hot), 6.53 (fast_cold) | 3.5 to 7.0 |
| HD3 at 1 MHz, full scale (dBc) | -48.8 | -51.0 | -45.6 narrow, -48.0 wide (slow_cold) | at most -40 |
| Dynamic range, 1 kHz to 5 MHz at 85 C (dB) | 47.7 | 52.1 | 46.8 narrow, 51.4 wide (ss) | at least 44 and 50 |
| Output offset, 3 sigma of 30 samples (mV) | 11.8 | 14.7 | tt only | at most 30 |
| CMFB phase margin, nodes X and Y (deg) | 86.3, 84.9 | 86.7, 85.5 | 82.7 (fast_cold) | at least 55 |
| Start-up settling (us) | 0.19 | 0.17 | 0.32 (slow_hot) | at most 10 |
| Passband gain at 1 MHz (dB) | -2.26 | -2.35 | -2.60 (slow_hot) | -6 to 1 |
| Selectivity, 1 MHz over 25 MHz (dB) | 28.8 | 28.2 | tt only | at least 20 |
| Supply power (mW) | | 0.64 | tt only | at most 0.9 |
| Saturation margin, full-scale DC (mV) | | 93 | 50.5 (slow_cold), 48.7 (slow_hot) | at least 0 |
| Model HD3 error (dB) | | | not built | within 2 |

One cell (cell_dc bench, tt): Gm 205 uS in narrow and 207 uS in wide mode, IC 2.4 and 14.5, linear
range 57 and 130 mV (2.27 times). The last `signoff run` ended in SIGNOFF OPEN: every row is met at
every corner on the schematic except the model row, whose bench is not built. The planted fault
(unit switches on the wrong mode polarity) is caught by cutoff_wide.

Only SIGNOFF PASS is signed off. What is still open stands in `signoff/pending`, which CI prints:
the model, the replica servo, the drawn gm_cell, two more planted faults, the corner crossings and
the datasheet.

## Commands

```
make sim      # the filter at tt: cutoff, HD3 and passband gain in both modes
make check    # everything CI runs: netlists, pytest, signoff run
```

Both install the Python packages of requirements.txt with pip first. `.ci/run` runs `make check`,
prints the open items and its own run time. `make ekv` repeats the device extraction of
doc/sizing.rst.

CI time, clean-clone runs of `.ci/run` on 8 cores: 93 to 102 s over four runs (about 45 s of each
is the signoff run and 42 to 52 s pytest).

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command (required); it runs every bench at every corner and judges each row |
| ngspice 45 | all simulation, with the kit's PSP models through OSDI |
| xschem | netlists the leaf schematics (`make netlist`) |
| IHP SG13G2 kit | at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) |
| Python 3 with numpy, scipy, matplotlib, pytest | measurement scripts and their tests |
| GNU make | the build |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics gm_cell, bias and sf_buf, drawn in xschem |
| netlist/ | `biquad.spice`, the hand-written levels above the leaves (`biquad_core`, `biquad`, wire loads) |
| benches/ | ngspice testbenches, one per bench of signoff/biquad.toml |
| measure/ | Python scripts that turn a bench's records into figures |
| tests/ | pytest tests of the scripts, their cases, and the planted fault patches |
| signoff/ | the configuration, the locked limits (an equal copy) and the open items |
| doc/ | sizing, design review and design failure notes |
