Behavioural model
=================

The Verilog-A model replaces each gm_cell and the follower with a few equations, so that sweeps too
long for the transistors (HD3 against amplitude and frequency, two-tone IM3) run in seconds. Its
parameters are fitted at each corner to DC sweeps and one small-signal point of the transistor cells,
and one figure, wide-mode HD3 at typical, is held against the transistor filter in CI.

Equations
---------

``model/gm_cell.va`` gives the differential output current, leaving outp and entering outn, as

.. math::

   i_{od} = G_1 v_{id} - G_3 v_{id}^3

with an output conductance ``gout`` from each output to VCM, a common-mode conductance that holds
the output common mode on VCM as the CMFB amplifier does, and grounded input and output
capacitances ``cin`` and ``cout`` on each side. ``model/sf_buf.va`` gives the follower's
differential output as :math:`a_1 v_{id} - a_3 v_{id}^3` about the input common mode less a level
shift, behind an output resistance ``rout``, with its gate capacitance ``cin`` on each input.
``model/biquad_model.spice`` joins four cells and the follower with the filter's own MIM capacitors
(the sides are the same global parameters as in netlist/biquad.spice) and its wire loads. VCM is its
DC value behind the pin's 24.5 kohm. OpenVAF compiles the modules into build/model at build time
(``make model``), and the configuration loads them through its ``spice.osdi`` list.

Fit
---

The fit, comparison and record figures of this page were made on the filter before its last
revision, whose CMFB tails had their own bias shares. The present run's fit at tt (``signoff run
signoff/biquad.toml``) gives G1 201.5 / 202.0 uS, G3 2098 / 411 uA/V^3 and gout 9.4 / 10.3 uS
(narrow / wide), and model HD3 -49.96 dBc against -50.44 dBc on the transistors (+0.49 dB).

The command bench ``model`` (measure/model.py) runs at the corner that signoff gives it, on the same
extracted gm_cell and bias and follower schematics as every other bench. For each mode it sweeps one
gm_cell, fed by the bias block, with its outputs held at VCM (benches/model_cells.sp):

* the differential input from -0.3 to 0.3 V, for G1 and G3 and the follower's a1 and a3,
* the differential output from -0.1 to 0.1 V with the inputs on VCM, for ``gout``,
* a test current into one follower output, for ``rout``,
* one ac point at 1 MHz, for the input and output capacitances.

G1 and G3 come from a least-squares cubic (with constant and square terms, which are dropped) over
the full-scale differential peak of the mode, 40 mV in narrow and 80 mV in wide mode. The window
matters. A pair's transfer is close to tanh, so the cubic that fits a wider window has a larger G3
and a smaller G1, and the full-scale window is the one that matches the distortion at full scale.

Fitted at tt (``signoff sim signoff/biquad.toml model --corner tt``, extracted gm_cell):

=====================  ===========  ===========
Parameter              Narrow       Wide
=====================  ===========  ===========
G1 (uS)                203.0        203.7
G3 (uA/V^3)            2136         419
gout a side (uS)       9.6          10.4
cin a side (fF)        154          78
cout a side (fF)       93           95
=====================  ===========  ===========

The follower has a gain of 0.858, a3 of 0.0035 /V^2, an output resistance of 2.02 kohm and a level
shift of 0.40 V. The model's cutoff is 4.91 MHz narrow and 4.96 MHz wide, against 4.95 and 4.96 MHz
of the transistor filter at the same corner. At slow_cold, the corner of the worst HD3, G1 is 223.5
and 225.4 uS and G3 3151 and 626 uA/V^3.

Comparison with the transistors
-------------------------------

The same command then drives the model filter and the transistor filter from the hd3 bench's
sources (1 kohm a side, 1 pF loads) with 160 mVppd at 1 MHz in wide mode, and measures HD3 over
the last four periods of each. At tt the model gives -49.87 dBc and the transistors -50.56 dBc, an
error of +0.70 dB against the specification's 2 dB (row model_hd3).

Long records
------------

``make model-records`` runs records/model.toml at tt and at slow_cold. The model runs every point,
and the transistor filter runs the points marked below beside it. Each figure is from that run,
with the fit made at the same corner.

HD3 at 1 MHz against amplitude (dBc, model, and transistors where run):

=======================  ==================  ==================  ==================  ==================
Input (of full scale)    Narrow, tt          Wide, tt            Narrow, slow_cold   Wide, slow_cold
=======================  ==================  ==================  ==================  ==================
0.25                     -71.9               -74.2               -69.4               -71.6
0.5                      -59.8 (-60.8)       -62.1 (-62.8)       -57.3 (-58.1)       -59.5 (-60.2)
0.75                     -52.7               -55.0               -50.2               -52.4
1                        -47.6 (-48.6)       -49.9 (-50.6)       -45.0 (-45.8)       -47.3 (-47.9)
1.25                     -43.5               -45.9               -40.9               -43.2
1.5                      -40.2               -42.5               -37.5               -39.9
1.75                     -37.2               -39.7               -34.5               -36.9
2                        -34.7 (-35.8)       -37.2 (-37.8)       -31.8 (-32.8)       -34.3 (-35.0)
=======================  ==================  ==================  ==================  ==================

HD3 at full scale against frequency (dBc, model, and transistors where run):

===============  ==================  ==================  ==================  ==================
Frequency (MHz)  Narrow, tt          Wide, tt            Narrow, slow_cold   Wide, slow_cold
===============  ==================  ==================  ==================  ==================
0.5              -52.6 (-54.8)       -54.7 (-56.2)       -50.2 (-52.1)       -52.2 (-53.7)
1                -47.6 (-48.6)       -49.9 (-50.6)       -45.0 (-45.8)       -47.3 (-47.9)
1.5              -45.1               -47.5               -42.5               -44.8
2                -44.5 (-45.0)       -46.8 (-47.2)       -41.9 (-42.3)       -44.1 (-44.5)
2.5              -44.9               -47.1               -42.2               -44.4
3                -45.7               -47.9               -43.0               -45.2
3.5              -46.9               -49.0               -44.2               -46.2
4                -48.4 (-48.6)       -50.4 (-50.7)       -45.7 (-45.8)       -47.7 (-47.9)
===============  ==================  ==================  ==================  ==================

HD3 is highest near 2 MHz, about 3 dB above its 1 MHz value, and falls again toward 4 MHz, where
the third harmonic (12 MHz) is well into the stopband. At full scale it stays under -40 dBc at every
frequency in both modes. Above full scale the model crosses -40 dBc at about 1.5 (narrow) and 1.7
(wide) times full scale at tt, and at about 1.3 and 1.5 times at slow_cold.

Two-tone IM3, tones at 1.0 and 1.2 MHz, the larger of the products at 0.8 and 1.4 MHz against one
tone (dBc, model with transistors in parentheses):

================================  ==================  ==================
Tone amplitude                    tt                  slow_cold
================================  ==================  ==================
Narrow, 40 mVppd each             -55.3 (-57.5)       -52.9 (-54.9)
Narrow, 80 mVppd each             -42.3 (-44.8)       -39.6 (-41.9)
Wide, 80 mVppd each               -57.4 (-58.9)       -54.9 (-56.5)
Wide, 160 mVppd each              -44.6 (-46.1)       -41.9 (-43.5)
================================  ==================  ==================

The first line of each mode has the two-tone envelope at full scale, the second has each tone at
full scale. The model reads 0.2 to 1 dB high on HD3 at 1 MHz and above, about 2 dB high at 0.5 MHz,
and 1.5 to 2.5 dB high on IM3, so it errs on the pessimistic side throughout. The model holds the
cell's compression as one cubic fitted at full scale and no other nonlinearity (its output
conductance and capacitances are linear), so these differences are what its equations leave out.
They have not been split further.
