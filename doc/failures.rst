Design failures
===============

Each note gives what was seen, the cause and the fix. The figures were read while designing, from
schematic simulations of one block or of the whole filter with the kit's models (typical at 1.2 V
and 27 C unless a corner is named), in scratch decks that were not kept. Figures of the design as it
now stands are from ``signoff run signoff/biquad.toml`` on the extracted gm_cell with the bias and
sf_buf schematics.

Extra tail share collapsed in wide mode
---------------------------------------

The first bias block steered each extra share with PMOS switches. In wide mode the cell's tail
reached 46 uA instead of 57.5 uA at tt. The switch source sits near the NMOS diode it feeds (about
0.35 V), so its VSG was about 0.4 V, barely above threshold, and the cascode above it fell into
triode. The steering switches are now NMOS with their gates at ``mode`` and ``moden``, which see
0.8 V of drive.

Supply power of 1.02 mW
-----------------------

With the tail and CMFB diodes in the cell at 1:1 to their sinks, every tail current was drawn twice
from the supply, and wide-mode power at tt came to 1.02 mW (0.95 mW after the follower was trimmed
to 30 uA a side), over the 0.9 mW limit. The cell mirrors were then made 1:4, so the bias bank sent
a quarter of each current, and the first filter read 0.64 mW. The matching resize below later took
the tail mirror to 1:2 (0.68 mW), and the CMFB tails mirrored from the cell's tail diode (see the
mode-change note) took it to 0.65 mW at tt, wide mode.

MODE pin shorted to the inverter output
---------------------------------------

The top level first named the buffered mode net ``mode`` beside the port ``MODE``. SPICE names do
not depend on case, so the pin and the second inverter's output were one node and the mode buffers
fought the bench's source. The internal nets are now ``mode_buf`` and ``moden_buf``.

Wide-mode Gm 7 % under narrow at twice the tail
-----------------------------------------------

With the tail exactly doubled, Gm was 215 uS in narrow mode and 200 uS in wide mode at tt, so the
two cutoffs would differ by 7 %. The EKV relations predict equal Gm for IC 2 and IC 12, but at
IC 12 the kit's model loses about 7 % of gm to mobility reduction. The extra tail share is 1.3 times
the base share (wide tail 2.3 times the narrow one), and the unit width was then trimmed to 3.7 um
so that the two cutoffs agree within 0.7 % at tt.

Cascode bias and reference mirror
---------------------------------

Three steps were needed before the bank had margin at every corner.

- A W/L 1/8 diode put the PMOS cascode gate at 0.27 V at tt, so every bank output was in triode.
- The NMOS copy of IREF read 7 % high, because its drain sat at the bank's gate (0.6 V) and the
  IREF diode's at 0.3 V. The reference is now a cascoded NMOS pair.
- With a low-voltage cascode on the bank diode, its cascode (MPC0) and the diode could not both
  stay saturated from slow_cold to fast_hot. At fast_hot the bank runs near weak inversion, where
  each VDSsat is about 5 UT (0.15 V), and the two together need more than the diode's VSG of
  0.37 V. The diode is now plain and only the outputs are cascoded. The outputs see about 0.4 V
  of VSD against the diode's 0.6 V, which costs 2 % of current at L = 2 um, the same for every share.

The first filter's headroom bench then showed at least 50 mV on every bias device at every corner.
The design as it now stands has the margins of the README's results table.

Node common mode 20 mV under VCM
--------------------------------

In narrow mode both integrating nodes settled 19 to 23 mV under VCM, which failed the start-up
criterion at slow_cold. The DDA's sense devices had their drains at VDD and the reference devices
theirs at the CMFB diode, 0.45 V lower. DIBL at L = 1 um gave the sense side more current at equal
VGS, which acts as an offset of the CMFB amplifier. A second diode (MCPS) now loads the sense side,
so both halves see one VDS, and the pair is drawn at L = 2 um. The offset fell to about 1 mV at the
same gain (the next note trades some of that back).

DDA pair out of saturation at slow_hot
--------------------------------------

With the sense diode in place, the sense device of the DDA had -24 mV of VDS - VDSsat at slow_hot
at the full-scale DC extreme. Its drain sits one PMOS VSG under VDD and its source one VGS under
the node. The pair was moved from IC 3 to IC 11 (W = 1.6 um, L = 2 um), whose larger VGS lowers the
source by more than its VDSsat grows. The margin is now 49 mV at slow_hot. The CMFB loop lost gain
(in the start-up bench at tt the nodes now settle 9 mV under VCM in narrow mode and 6 mV over it in
wide mode) and gained phase margin.

Tail sink reads 12 % high
-------------------------

The tail sink runs at a VDS about 0.2 V above its diode's, and at L = 1 um that gave 13 % more
current. At L = 2 um it still gives 12 %, because the model's output conductance at this low
current density is high. We kept L = 2 um for its lower mismatch and take the real tail current
into account: the cell_dc bench reads the simulated tail current for its IC figures, and the
narrow-mode IC comes out at 2.4 rather than 2.0.

Pass switch over 3 kohm at slow_hot
-----------------------------------

The first unit switch (W/L 12) measured 3.2 kohm at slow_hot with the input at the common mode and
4.4 kohm with the input 60 mV below it. It is now W = 3 um (W/L 23), which gives 2.7 kohm at
slow_hot and 3.1 kohm at slow_cold with the input 60 mV under VCM (an op of the switch alone at each
corner), so the worst corner is the cold one.

Cutoff spread over mismatch
---------------------------

Thirty samples of the first filter at slow_hot gave a narrow-mode cutoff sigma of 1.7 %, and the
three-sigma span at slow_hot and fast_cold was wider than the 2 to 1 window. The variance split
(``make variance-split``, doc/sizing.rst) put 56 % of it in the cell's tail diode MTD, 15 % in the
tail sink MT and 27 % in the IREF copy at fast_cold in narrow mode. The tail path was resized by area
in three attempts, each run as ``signoff sim signoff/biquad.toml ac --samples 100`` at fast_cold and
slow_hot on copies of the schematic netlists (scratch runs, not kept).

- First attempt: MTD and MT at 16 times their area (L = 8 um, 1:4 kept), MN0 and MN1 at 36 times,
  the bank fingers at 8 times with their cascodes widened alike. The widened cascodes had a lower VSG,
  so the bank mirrors fell into triode (-47 mV at fast_cold), and MN2, left at L = 2 um beside the
  longer MN0, fed the cascode bias 0.5 uA instead of 2.5 uA. The cascodes now keep their W/L (1.96 /
  2.8 um per finger) and MN2 has MN0's length.
- Second attempt, with those fixes: 0.59 % at fast_cold and 0.43 % at slow_hot in narrow mode. The
  row limit is 0.7 %, and 30 samples can read 20 % high, so the margin was too thin. MTD still held
  57 % of the variance because a 1:4 mirror gives the diode a quarter of the sink's area.
- Third attempt: a 1:2 cell mirror (MTD 96/8, MT 192/8), with the bank's tail shares doubled. This
  gave 0.49 % and 0.36 %, at 0.07 mW more supply power.

Narrow-mode nodes 21 mV under VCM after the resize
--------------------------------------------------

The resized filter's narrow-mode cutoff sat 2 % under the wide one, so the narrow tail share was
raised from 20 to 21 fingers. The startup row then failed at slow_hot: both integrating nodes settled
21 mV under VCM in narrow mode, past the 20 mV criterion. The CMFB loads carry four times the CMFB
share, and that no longer matched the tail. The modes are now matched from the other side: the
wide extra share went from 26 to 24 fingers, and the extra CMFB share from 7 to 6, so the tail is
exactly four times the CMFB share in both modes (20 and 5, 44 and 11 fingers).

IREF diode at the edge of saturation at fast_hot
------------------------------------------------

At 48/12 um (W/L 4, 36 times the first area) the IREF diode MN0 had 2.6 mV of VGS over VDSsat at
fast_hot in the headroom bench, against 73 mV at 8/2 um. In the kit's model the long device needs
a lower VGS for the same current, so its VGS fell to its VDSsat. It is now 34/17 um (W/L 2),
whose larger VGS leaves 37 mV, and MN2 moved to 8.5/17 um with it.

Switch-polarity fault no longer caught once the cell was extracted
------------------------------------------------------------------

With gm_cell's layout in the filter configuration, every bench simulates the extracted cell, so the
planted fault that moved the switch gates to moden in the schematic alone changed nothing the filter
saw, and the faults check failed. The patch now makes the same slip in both views (the switch gate
labels in the schematic, the mode and moden pin labels in the layout), and cutoff_wide catches it
again (10.4 MHz at fast_cold).

Tail-sink fault read as a high inversion coefficient
----------------------------------------------------

The second circuit fault types the tail sink MT with its diode's 12 fingers, so the tail current
halves. Its first description said the inversion coefficient halves too, but the cell_dc bench read
IC 8.2 in narrow mode (signoff sim cell_dc at tt on a patched copy). The bench reads the tail from a
copy of the sink drawn at 24 fingers, so it reports the designed current while Gm falls to 128 uS,
and the IC that this Gm implies at that current lands far above the band. The fault is now tied to
cutoff_narrow, whose figure follows the slip directly (3.16 MHz at tt), and its description claims
only what moves: the tail current, Gm, the model's fitted G1 and the cutoff.

Follower output resistance not measured by the model bench
----------------------------------------------------------

The first model bench drove a current source into the follower's output and read its current with
``i()``, which ngspice refuses for a current source, so the bench stopped. With a voltage source
through 1 Mohm instead, the fit then asked for a sweep centred on zero current, but the output sits
at 0.45 V, so the currents ran from -2.4 to 1.5 uA and the fit refused them. The current is now
read from the resistor's voltage, and the slope is fitted over the whole sweep.

Datasheet script judged the rows itself
---------------------------------------

The first datasheet script picked each row's worst figure from the values, decided met or not met
against the limits, and failed where its pick differed from signoff's table. That repeated and
audited the sign-off command's own checks, which the project leaves to the command. The
specification table now carries signoff's limit, worst figure, corner and status as printed, and
adds the figures at tt and each row's source. Its first HD3 plot also drew the full-scale points of
the frequency sweep as single points on the amplitude axis, and is now two plots, one per sweep.

Common-mode dip at a mode change
--------------------------------

Going from wide to narrow mode, the output common mode dipped 158 mV and Y's 185 mV (modestep deck,
tt, schematic cells; it recovered in about 0.3 us). The extra CMFB share stepped off at once
through its small tail diode, while the tail sink followed its share with the time constant of its
2,300 um2 of gate. For a moment the CMFB tails carried the narrow current against a wide tail, the
DDA could not steer enough current into the load diode, and the loads fell short of the tail.

Slowing the CMFB share's steering switches with an RC on their gates made it worse: 263 mV down and
383 mV up with 100 kohm and 1 pF, because the two switches hand the share over at a gate threshold,
so the share still moved in a step, only later, and in the narrow-to-wide direction the tail now ran
ahead of it. The CMFB tails are now mirrored from the cell's own tail diode (6 fingers of 8/8 um
each, beside the sink's 24), so they carry a quarter of the tail at every instant, mode changes
included, and the bias block no longer has CMFB shares. The excursion fell to 5 to 8 mV at tt,
slow_cold and fast_hot in the same deck, and the function bench now changes the mode both ways and
has a row on it.

Code reversed by a port order (capacitor bank)
----------------------------------------------

A label instance placed ahead of the pin instances in the first cap_bank schematic made xschem write
its ports as ``vdd vss code0 ... code5 top``, so the bench drove the node through a code pin and read
about 2 fF. Pin instances now come first in the file, and the bench's capacitance at each code
shows the order.

Bottom plates of the capacitor bank
-----------------------------------

An off unit leaves its bottom plate floating, and the plate must stay above VSS at full swing. The
first cuts were tried in the cap_bank bench and one-unit decks at the corners (scratch runs):

- One NMOS switch with a PMOS diode keeper (from device data): the switch's subthreshold leakage,
  about 1.1 nA per 10 um at fast_hot, sets the keeper's conductance at I/(n UT), about 0.3 uS of
  code-dependent loss on X. The switch is now two NMOS in series, and an off unit lifts the node
  between them (the foot), so the upper one sees a negative VGS and leaks femtoamperes.
- A PMOS keeper on the split switch took the plate to within 17 mV of VDD at slow_hot, leaving its
  own p+ junction open at +41 mV of swing. The keeper is an NMOS diode from the foot.
- A PMOS foot pull-up put the plate at 1.03 to 1.12 V, which enlarges the common-mode step when the
  unit is switched on. An NMOS pull-up brings the plate to 0.70 to 0.98 V.
- Keepers of fixed size (0.3/1 um, then 1/0.13 um) left the MSB's plate under 0.35 V 10 us after
  turn-off at slow_cold. The keeper's width now scales with the unit.

Injector tail twice too large
-----------------------------

The injector's tail was first sized from the linear estimate |Vx| = 0.87 I / G, read as a
differential swing, which gave 15 uA. That estimate is the swing of one side, and in a private copy
of the filter the 15 uA tail swung node X 80 mV peak differential. The tail is now about 7.3 uA
(42.6 mV at tt). The half-tail mirror that returns the common mode first read 2.6 % off, because
its copy saw another VDS than the tail; a replica of the closed switch now sits in series with the
copy.

Clock edges counted twice in the co-simulation
----------------------------------------------

With an adc_bridge of in_low 0.4 V and in_high 0.8 V, the logic counted every clock edge twice: the
bridge reports an unknown between its thresholds, and Icarus took 0 to unknown and unknown to 1 as
two rising edges (tone period 100 ns instead of 200 ns in a logic-only ngspice deck). The wrapper
now reads an unknown input as 0, and the tune bench's bridges use one threshold at half the supply.

A swap slip that a noiseless model cannot see
---------------------------------------------

Not undoing the swapped decisions changes nothing while the detector is noiseless, because the five
unswapped votes always carry the bit. The testbench therefore runs 64 calibrations with latch noise
of 0.7 codes rms and a tolerance of one code. With the slip, failures read 15 to 49 over seven seeds,
and 0 without it. The reset left off the swap output gave unknowns = 26, and the decision's sense
inverted gave failures = 714 (``measure/tune_rtl.py`` on patched copies; tests/test_tune_rtl.py
applies the three slips in every run).

Phase detector offset and delay
-------------------------------

The sampler's first cuts were tried in its own bench and in hand decks of the block (scratch runs).

- One capacitor pair with a series hold switch at the preamp output: the switch's charge mismatch
  gave 0.09 mV of sigma, plus 0.12 mV for every 10 mV of filter offset. A second pair now takes the
  3T/4 sample behind the same track switches, so their charge is common to both samples.
- The latch on the held node kicked it with its 0.9 V tail step and reversed decisions; a
  DC-coupled fifth stage now stands between them. The latch evaluating inside the sampling window
  kicked the held nodes according to the previous decision (up to -0.3 mV of offset); it now
  evaluates only after ``latch`` falls, behind equal inverters.
- Reset levels from an NMOS diode (0.38 to 0.43 V) put the reset switches at 27 kohm at slow_cold
  and spread the delay from 0.24 to 0.55 ns. An rppd reference string and 2 um track switches
  brought the spread to 0.064 ns.
- The side-to-side short opening about 60 ps after the common-mode switches left 0.084 mV of reset
  mismatch; a 0.26 ns gap gives 0.014 mV. A second stage of 1/0.13 um inputs sat at the edge of
  triode at fast_hot and turned reset steps into 0.25 mV of sigma; 1/0.26 um inputs with the
  reference raised to 0.30 V give 0.085 mV.
- The set-reset latch was bistable at the operating point and read 38 uA "off" at fast_hot; its
  ``qb`` is now held high while off. An NMOS mirror leg held at VDD while off leaked 5.7 nA at tt;
  a series switch opens it.
- A 0.5 ns time step decided inputs under about 0.2 mV wrongly, so the bench forces 50 ps steps
  from just before the latch fires.

Calibrated cutoff 7 to 9 % high with no offset
----------------------------------------------

The first calibrations at the five corners (tune bench, no code offset) set codes 22, 22, 3, 48 and
21 and read 5.39, 5.43, 5.39, 5.33 and 5.33 MHz in narrow mode (tt, slow_cold, slow_hot, fast_cold,
fast_hot), all past the 5.15 MHz edge of the row. The plan expected a lock about 1 % from the cutoff.
In the simulated filter the cells' excess phase adds 1.1 to 2.3 % where the plan expected -2.1 %,
and the calibration itself (Gm compression at the tone, the search's truncation, the injector's load
and the sampler's delay) adds another 2.9 to 4.5 % on the .ac lock (``make lock-terms``,
doc/sizing.rst). A fixed code offset of six, added after the search, brings every corner inside the
row (4.878 to 5.039 MHz narrow, 4.871 to 5.055 MHz wide). A code step is 1.7 % at the low end of the
bank and 0.9 % at the high end, so slow_hot, at code 9, keeps the least margin (-2.4 %).

The logic's reset code invisible to the filter
----------------------------------------------

In the first tune bench the clock started just before CAL, and until then the bridges read every code
bit and DONE low, so the filter started up at code 0. d_cosim passes on no output that the logic sets
at time 0 (a logic-only deck read the reset code only once a clock edge or a reset edge came after
time 0). The clock now runs from the start of the run, as the SoC's reference does, and the bench
fails when the code before CAL is not the reset code.

Tune bench too slow for CI
--------------------------

One calibration of the whole filter from power-up took about 15 minutes at tt with the first
sampler and 16 minutes with the final one, at reltol 1e-3 (one thread, 49,000 time points over
22 us). Most steps fall at the clock edges, where the logic's outputs switch the calibration blocks.
Saving only the probed nodes cut the run's memory from 1.3 GB to 90 MB; a 10 ns step ceiling in the
quiet parts of each period and reltol 1e-3 in place of 1e-4 halved the time (a 3 us stretch moved
the output by under 40 uV, with no decision changed). The sampler's own bench needs reltol 1e-4 for
its held nodes, so ``make tune-records`` repeats the calibration at every corner at 1e-4 and compares
the codes. Even so, the five calibrations run about 20 minutes each in parallel, and the clean-clone CI
run took 1680 s (with two calibration records on the same machine), over the 15 minutes aimed at.
The remaining lever is the trim search on .ac runs that the next step brings, which could take the
corners' rows while one transient calibration at tt checks the logic in the loop.

Drift record read the same cutoff at every temperature
------------------------------------------------------

The first drift record (``make tune-records``) set ``temp`` in the control section before each
``reset``, which reloads the header's ``.temp``, so every temperature read 5.00174 MHz and the script
printed a drift of zero. The temperature is now set after the reset, and the script fails when a
series does not move with the temperature.

Stock flow six minutes on 438 cells
-----------------------------------

The first run of ``make flow`` took six minutes where the tool notes expected about 1.5. Pin access
took 38 s and detailed routing 271 s, most of it on one Metal3 spacing violation that outlived 27
iterations. The routing tracks were those of the platform's script (with Metal5 at 0.48 um), whose
0.48 um pitch up Metal1, Metal3 and Metal5 doesn't divide the 3.78 um row, so each row saw its cells'
pins at a different offset and the router worked out 368 pin-access patterns for 465 cells.
``flow/make_tracks.tcl`` now puts every layer on 0.48 um across and 0.42 um up (nine tracks a row).
Pin access then needed 60 patterns and 5 s, the flow took 94 s, and the router was clean after its
fourth pass.

Seven-bit bank off its reset capacitance
----------------------------------------

The first seven-bit bank subtracted 2080 um2 per unit scale from the fixed MIM, estimated from the
six-bit bank's 2143 um2, and had an LSB unit of 34.7 um2 and 1.5 um of switch a weight. The cap_bank
bench read code 58 at -0.69 LSB at tt and -0.81 LSB at slow_hot, with an LSB of 0.589 % of C_nom. The
open plates now sit at VSS, where their switches' junctions carry more capacitance than at the
six-bit bank's lifted level, and that residue also takes about 1 fF from each step. The LSB unit is now 35.3 um2 (0.600 % at tt) and the fixed area
2084 um2, fitted to the middle of the corners, so code 58 reads -0.13 to +0.15 LSB.

Ron C read negative at fast_hot
-------------------------------

The cap_bank bench first took each unit's Ron C from the loss that closing it adds. At fast_hot it
printed -0.34 ns, because the open switch's own subthreshold conductance at zero VDS (about 17 nS a
weight) is larger than the omega^2 Ron C^2 that the closed switch adds, so closing a unit lowers the
loss. The bench now reads Ron C from each closed plate's voltage at code 127, which the open
units' conductance does not reach (0.027 ns at fast_hot, 0.041 ns at slow_hot).

Opened plates 20 mV under VSS
-----------------------------

With a 0.2/0.13 um pull-down in each unit's driver, the cap_bank_step bench showed the opened plates
at 17 to 20 mV under VSS at tt, set as each switch opened. The gate fell within a fraction of a
nanosecond, so half of the channel's charge and the overlap's charge stayed on the plate. The
pull-down is now 0.15/10 um a weight, the gate falls in about 5 ns while the channel still drains the
plate, and the plates sit 4 to 11 mV under VSS. The rest comes through the gate overlap below
threshold, and the long devices' gate leakage (0.41 uA for two banks at tt, 3.6 uA at fast_hot, all
units open) is the price.

Decision noise over its budget
------------------------------

The first cut's detector, run through ``records/detector_noise.sp``, put 346 uV of noise on one vote
at tt (0.43 % of the lock), where 0.25 % is the aim. The plan counted the sampling capacitors' kT/C
and the preamp, but a replica follower at a quarter of sf_buf adds its own: sf_buf into 1.11 pF
carries 100 uV rms differential at tt (.noise, scratch deck), so a quarter-size copy on a quarter
of the load would carry about 200 uV per sample, 0.35 % per vote with a perfect detector. The
replica is therefore a full copy of sf_buf (0.13 % per vote behind the detector's bandwidth).

The first resize of the detector doubled the preamp's current with a 20/0.13 um pair and took the
pairs to 50 fF. Its gain stayed at 4.2, because the short PMOS reached only gm/Id 11, and the
detector read 0.30 % per vote. A 40/0.26 um pair at the same current reached gm/Id 14 and, with
6.2 kohm loads, a gain of 5.7; with 97 fF pairs the detector reads 0.17 to 0.19 % and the whole
path 0.21 to 0.23 % per vote at tt, slow_hot and fast_cold (doc/sizing.rst).

Skew grown back by the larger pairs
-----------------------------------

With the matched strobe gates and the first cut's 24.6 fF pairs the second instant sat 27 ps later
after its strobe than the first (detector bench, tt), against 89 ps for the first cut's block. With
97 fF pairs it grew to 43 ps at tt and 60 ps at fast_hot. Both pairs load the preamp while the
first sample is taken and only one while the second is, so the preamp's delay differs between the
two instants. The spread over the corners (27 to 60 ps) is about 0.07 % of the lock, so it was left.

Calibrated cutoff 4.97 to 5.23 MHz at the first integration
-----------------------------------------------------------

The first calibrations of the rebuilt loop (tune bench at the five corners, correction parameters K =
72, N0 = 108 and H = 550 chosen before any lock was measured) read 5.091 / 5.107 MHz at tt and 5.234 /
5.228 MHz at slow_hot, with search results of 42 and 1. Against the cutoff at every code (``make
lock-terms``) the locks sat 6.9 % (fast_hot) to 11.7 % (slow_hot) above 5 MHz, a spread that no
correction in proportion can centre. Halving the injector's tail moved no search result at
slow_hot or fast_hot, so Gm compression was not the cause. A fixed-code transient at slow_hot (code
10, the .ac lock) read the replica's sampled difference at -5.47 mV with Gear and a 10 ns step
ceiling, -2.79 mV with a 1 ns ceiling, and -2.76 to -2.79 mV with the trapezoidal rule at 2, 1 and
0.5 ns: Gear's numerical damping at 10 ns lagged the tone by about 1.9 degrees, 3 codes at slow_hot.
The calibration's transient now uses the trapezoidal rule with a 2 ns ceiling, and so does the
plate-step record.

Lock terms killed for memory
----------------------------

The first ``make lock-terms`` with a 7-bit bank ran 256 .ac sweeps in one ngspice run and kept every
node of every sweep: 5 to 6 GB a corner, and the kernel ended one of five. Each deck now saves the
nodes it reads and drops each sweep's plot once its figures are printed. The same runs had parsed
the circuit again at every code (``reset``) and, with the detector on, failed the direct and
stepping operating points before a transient one each time (about 15 s a code). The code is now set
with ``alter`` on the bit sources and the operating point starts as a transient one (about 4 s a code).

Calibrated cutoff -2.1 to +2.4 % with the trapezoidal transient
----------------------------------------------------------------

With the trapezoidal rule (``make tune-corners``) the searches ended at 43, 41, 2, 96 and 42 (tt,
slow_cold, slow_hot, fast_cold, fast_hot), one or two codes above the Gear runs, and the placeholder
correction gave 4.937 to 5.190 MHz: slow_hot missed the 5.15 MHz row. Against the cutoff at every code
(``make lock-terms``) the truncated locks still sat 4.7 to 6.9 % above the .ac locks of the replica
(the .ac locks themselves are +2.5 to +3.7 % over 5 MHz), most at the slow corners and least at the
fast ones. The best correction for N0 = 109 (``make correction``: K = 72, H = 2000) would leave -2.1
% (fast_hot, wide) to +2.4 % (slow_cold, wide): inside the 5 MHz -+3 % rows, outside the -+1.5 % aim.
A delay that the slow corners stretch more than the fast ones is what a proportional correction can't
take out. The detector's samples are timed by an entry inverter, an OAI21 and two inverters of
L = 0.5 um after each strobe, while the tone reached the injector through two light inverters, so
the sampling instants lagged the tone by about a nanosecond more at slow corners than at fast ones.

The tone through the strobes' gates moved every lock the wrong way
-------------------------------------------------------------------

To give the tone the sampling strobes' delay, the tone was passed through the same entry inverter,
OAI21 and two-inverter lag before the injector (``make tune-corners``). Every search ended one or two
codes lower (42, 40, 1, 94 and 41), and the spread did not close. A delay in front of the injector
makes the response lag the strobes more, so the lock moves to a faster filter. The transient's own
extra lag over the .ac lock is on the tone's side (the injector's current lags the tone pin by 0.9
degrees at slow_hot and 0.7 at fast_cold in the cal_inject bench, and a fixed-code transient with the
strobes stopped still lags the .ac response by 1.7 degrees at slow_hot), and it grows at the slow
corners. The chain was taken out. This was the third recorded attempt at the -+1.5 % aim, so the two
aim rows stay in signoff/pending with the second attempt's figures. With the cutoff tables read as
the tune bench reads them (3 dB under the gain at 10 kHz, see below), ``make correction`` chose K =
70, N0 = 109 and H = 1960, which leave -2.5 to +2.9 %.

Cutoff tables read 0.8 % high at fast_hot
-----------------------------------------

The first correction chosen from ``make lock-terms`` (K = 72, H = 2000) predicted 4.916 / 4.895 MHz
at fast_hot, and the tune bench read 4.879 / 4.848 MHz at the same code, under the 4.85 MHz row.
The lock-terms script took the cutoff 3 dB under the gain at 1 MHz, the tune bench under the gain at
10 kHz. At fast_hot the open units' switches conduct below threshold (about 17 nS a weight), so the
open units carry more of their capacitance at low frequency, and the two references part by 0.8 %.
The script now reads the cutoff as the tune bench does.

Bench faults found while closing the loop
-----------------------------------------

Four benches of this revision failed on their first runs, each from a slip in the bench, not the
design. The detector's end bench wrote ``detector_ends_code$end.txt``, which ngspice reads as a
variable named ``end.txt``, so it now writes without the extension. The lock-terms deck kept the
static tone's first offset in a vector of the first operating point's plot, which the next ``op``
hides, so the offset is now carried in a variable. The tune bench with CAL tied high looked for DONE
to fall after the reset, where the logic holds it low from the reset on, so in that case it reads
DONE low just after the reset instead. The first plate-step record compared codes 63 and 64, where
D at slow_hot is near its extreme and moves only 0.05 mV a code, so microvolts read as tenths of a
code. The record now steps to and from code 2, next to the slow_hot lock, where D moves 0.85 mV a
code.
