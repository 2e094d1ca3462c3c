gigue-biquad datasheet
======================

gigue-biquad is a fully differential second-order gm-C low-pass channel filter for the low-IF
receiver of an IHP SG13G2 radio SoC. Its cutoff is designed for 5 MHz with a Butterworth response
(Q = 0.707), untrimmed (4.94 MHz at tt in the ac bench on the extracted gm_cell), and it runs from
one 1.2 V supply on the kit's sg13_lv devices. A MODE pin chooses between a low-noise narrow mode for
an 80 mVppd input and a wide mode for a 160 mVppd input at the same cutoff. A calibrated mode sets the
cutoff to 5 MHz against the SoC's 20 MHz clock.

Every figure here names the run that made it and says whether it comes from the extracted gm_cell
(the drawn cell, Magic extraction, capacitance only), the bias and follower schematics, or the
Verilog-A model. The specification rows come from ``signoff run signoff/biquad.toml``, which runs the
extracted gm_cell with the schematics of the other blocks and the estimated wire loads between them.

Block diagram
-------------

::

              +------------------- Gm2 <--------------------+
              |                                             |
   INP/INN --Gm1--> X (C1, CMFB) --Gm3--> Y (C2, CMFB) --+--+--> sf_buf --> OUTP/OUTN
                                          ^              |
                                          +----- Gm4 <---+
   IREF, MODE --> bias: cascoded PMOS bank, mode-steered shares, VCM divider, mode buffers
   CLK, RSTN, CAL --> tune_ctrl: code to the capacitor banks, tone into X, strobes to the detector --> DONE

Four equal gm_cell transconductors, each with its own common-mode feedback, and two pairs of
grounded capacitor banks form a two-integrator loop. The source follower sf_buf drives the next
stage. A tone injector on node X, a phase detector on a replica of the output follower and the logic
tune_ctrl make up the tuning loop.

Pins
----

==========  =========  ====================================================================================
Pin         Direction  Function
==========  =========  ====================================================================================
VDD, VSS    supply     1.14 to 1.26 V
INP, INN    in         signal from the previous stage, common mode at VCM +- 20 mV
OUTP, OUTN  out        to the next stage, up to 1 pF a side
IREF        in         10 uA into the pin, flat over temperature
MODE        in         CMOS level, 0 for narrow and 1 for wide mode; held narrow from CAL to DONE
VCM         out        common-mode reference for the previous stage, 0.708 VDD, no load current. Source
                       impedance 24.5 kohm, falling past 2.3 MHz (2 pF of MIM). It passes 0.71 of any
                       supply ripple at 1 kHz and 0.65 at 1 MHz (vcm bench of
                       signoff/biquad.toml at tt, bias schematic).
CLK         in         20 MHz reference, CMOS levels; it must run from CAL until DONE rises and may stop after
RSTN        in         asynchronous active-low reset of the logic; the code returns to 58, the untrimmed filter,
                       and with CAL low DONE is high after it
CAL         in         a rising edge starts a calibration; sampled by CLK, so high for three CLK periods or
                       more. Held high through reset, it calibrates once after the reset
DONE        out        low from CAL until the code is set, the calibration blocks are off and the output
                       common mode has settled
==========  =========  ====================================================================================

Operating conditions
--------------------

=========================  ==========================================================
Condition                  Range
=========================  ==========================================================
Supply                     1.14 to 1.26 V
Temperature                -20 to 85 C
Reference current          10 uA into IREF
Source                     1 kohm a side, common mode from VCM
Load                       1 pF a side
Full-scale input           80 mVppd differential (narrow), 160 mVppd (wide)
Supply power               0.65 mW, wide mode, tt (power bench, extracted gm_cell)
=========================  ==========================================================

Calibrated mode
---------------

Untrimmed, the cutoff follows process and temperature (3.70 to 6.54 MHz over the corners). After
power-up, and at each receiver wake-up, the SoC raises CAL with CLK running (or ties CAL high, which
calibrates once after every reset). DONE falls, the filter is held in narrow mode, a 5 MHz square tone
is injected into the first integrator, and a replica of the output follower is compared a quarter and
three quarters of a tone period after each rising edge. A search sets a 7-bit code on both
integrators' capacitor banks from the MSB down, the result is corrected in proportion, and 12.98 us
after CAL DONE rises with the calibration blocks off (they draw leakage only) and the output settled.
CLK may then stop. The code stays frozen, in both modes, until the next calibration or RSTN. From CAL
until DONE the input must stay below -50 dBFS of the narrow full scale. The output load is outside the
loop: 0.5 pF and 2 pF a side gave the same codes as 1 pF at slow_hot and fast_cold.

One calibration from power-up at each corner (the tune bench, recorded by ``make tune-corners``,
tune_ctrl in d_cosim, extracted gm_cell and the schematics of the other blocks):

.. include:: tables/calibrations.rst

The code tracks no temperature. At a calibrated code the cutoff moves -0.29 %/K near -20 C and -0.27
to -0.28 %/K near 85 C (``make tune-records``, code 55 at tt, both modes), so a calibration should be
repeated at each receiver wake-up and whenever the die may have moved by a kelvin. A 5 MHz tone at
-50 dBFS on the input during a calibration left the code unchanged at tt.

Modes
-----

Each gm_cell's input pair is three equal unit pairs per side. In narrow mode all three run at 27 uA
of tail current, which puts the pair near IC 2 (moderate inversion) for the lowest noise. In wide
mode one unit runs at 55 uA, near IC 14 (strong inversion), so the pair's linear range more than
doubles while Gm, and with it the cutoff, stays the same. These currents and coefficients are those
of the cell_dc bench at tt in ``signoff run signoff/biquad.toml``, on the extracted gm_cell fed by
the bias schematic, as is the table below. The plot shows the normalised Gm of one
extracted gm_cell (cell_dc bench at tt) beside the square-law and weak-inversion (tanh) relations and
the EKV curve at each mode's inversion coefficient.

.. image:: plots/cell_dc.png

=============================  ===========  ===========
Figure (cell_dc, tt)           Narrow       Wide
=============================  ===========  ===========
Gm at zero input               201.5 uS     202.0 uS
Inversion coefficient          2.39         14.3
Linear range (Gm down 10 %)    57 mV        128 mV
=============================  ===========  ===========

The wide mode's linear range is 2.25 times the narrow mode's at tt, and 2.24 to 2.26 times over the
corners (cell_dc, same run). Its price is noise. The input-referred density in wide mode is 879 nV/sqrt(Hz) at 1 kHz
and 52 nV/sqrt(Hz) at 1 MHz, against 630 and 43 nV/sqrt(Hz) in narrow mode (noise bench, tt at
85 C). Against each mode's own full scale the dynamic range is still 47.7 dB (narrow) and 52.1 dB
(wide) there.

Specification
-------------

The table gives each row's worst figure over the five corners (tt at 1.2 V and 27 C, ss at 1.14 V
and ff at 1.26 V, each at -20 and 85 C with the passives moved with the process) and, for the
sampled rows, over 30 fixed-seed mismatch samples, with the figures at tt beside it. It is
generated by records/datasheet.py from the run's own tables. The limit, worst, where and status
columns are signoff's as it printed them. Its status says "on the schematic" for every transistor
row because the bias block and the follower are schematics, while gm_cell is the extracted cell in
every bench, as the source column says.

.. include:: tables/specification.rst

Mismatch
~~~~~~~~

The offset and cutoff rows above sample 30 mismatch draws. Longer runs, outside CI, give the
distributions. A 300-sample run of the offset at tt (``make offset-samples``, extracted gm_cell) was
made on the filter before its last revision, whose CMFB tails had their own bias shares and whose
route estimates were shorter; it was not rerun. The 30-sample rows above are this revision's.

.. include:: tables/offset_300.rst

.. image:: plots/offset_300.png

A 300-sample run of the cutoff (``make cutoff-samples``, extracted gm_cell), also of the earlier
revision, gives a mean of 3.706
and 3.696 MHz with sigma over mean of 0.33 and 0.27 % at slow_hot, and 6.555 and 6.566 MHz with
0.44 and 0.34 % at fast_cold (narrow and wide). The window at mean -+ 3 sigma is 3.666 to 6.642 MHz
against the specification's 3.5 to 7.0 MHz.

Crossings
~~~~~~~~~

The locked corners move process, supply, temperature and passives together. Five crossings of them
(ff hot at 1.14 V, ss with fast passives and ff with slow passives at both temperatures) were run
once with ``make crossings`` on the extracted gm_cell of the filter before its last revision, and
every row held; they were not rerun for this revision. The cutoff stays within
3.95 to 6.08 MHz there. The figures are in the design notes on the crossings.

Curves
------

Frequency response of the whole filter in both modes at the five corners (ac bench, ``signoff run
signoff/biquad.toml``, extracted gm_cell):

.. image:: plots/ac.png

HD3 at 1 MHz against input amplitude, from a quarter of full scale to twice full scale, at tt and at
slow_cold, the corner of the worst HD3. The lines are the Verilog-A model and the markers are the
transistor filter (extracted gm_cell) at the same corner (``make model-records``, run on the filter
before its last revision and not rerun; this revision's HD3 rows are in the table above):

.. image:: plots/hd3_amplitude.png

HD3 at full scale against input frequency, from the same run:

.. image:: plots/hd3_frequency.png

Input-referred noise density at 85 C, at tt and at the corner of the lowest dynamic range (noise
bench, ``signoff run signoff/biquad.toml``, extracted gm_cell):

.. image:: plots/noise.png

Two-tone IM3 (``make model-records``, the earlier revision) with tones at 1.0 and 1.2 MHz, each at full scale, is -44.8 dBc (narrow) and -46.1 dBc
(wide) on the transistor filter (extracted gm_cell) at tt, and -41.9 and -43.5 dBc at slow_cold (``make
model-records``). With each tone at half of full scale, so that the envelope reaches full scale, it
is below -54 dBc in both modes at both corners.

Model
-----

model/ holds a Verilog-A model of the filter. Each gm_cell is an output current of G1 v - G3 v^3 with
its output conductance and capacitances, and the follower is a gain with a cubic term. The
``model`` bench fits both at each corner to the transistor cells and compares the model filter's HD3
with the transistor filter's. At tt (``signoff run signoff/biquad.toml``, fitted to the extracted
gm_cell and the follower schematic) the fit gives G1 201.5 uS and G3 2098 uA/V^3 in narrow mode, and
G1 202.0 uS and G3 411 uA/V^3 in wide mode. In wide mode at full scale and 1 MHz the model reads
-49.96 dBc against -50.44 dBc for the transistors, within the specification's 2 dB. The design
notes on the model give its equations, its fit and its long records.

Layout
------

One gm_cell is drawn with the kit's PCells (layout/gm_cell.py), 123.6 by 123.1 um (``signoff run
signoff/gm_cell.toml``). The unit pairs are common-centroid in two half-width fingers each with U0 at
the centre, the loads, the tail pair and the CMFB tails are interdigitated with dummies, and the substrate ties keep every N+ area within 6 um of
a tie (``make rules``, the project's LU.b measure on the GDS). ``signoff run
signoff/gm_cell.toml`` passes DRC, LVS and the cell's CMFB phase margin at the five corners. The bias
block, the follower, the capacitor banks and the calibration blocks are not drawn yet.

.. image:: gm_cell.png
