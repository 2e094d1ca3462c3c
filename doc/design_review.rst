Design review
=============

The plan went through four rounds of review, each worked by reading and arithmetic on concrete
cases (headroom, range, stability and start-up at the worst corner with real loads). The first two
rounds read the plan before any design, the third read the plan and the specification again, and
the fourth read the landed first filter and ran short simulations of it, at conditions that CI does
not use among them. The table keeps every case, its severity, what the design does about it and the
test or run that covers it now. Unless a row names another run, its figures come from
``signoff run signoff/biquad.toml`` with the extracted gm_cell and the bias and sf_buf schematics, at
the five locked corners.

The replica servo of cases 1 and 11 to 20 is no longer part of this design. The mirrored flat tail,
sized for matching, holds the cutoff inside the window over the corners and mismatch (cases 21, 26
and 27), so the servo moved past the specification, to the cutoff tuning loop that the specification
leaves to a later phase. Its rules stay in the rows below for that work, and its open item is gone
from ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - NMOS mobility goes as T^-2.4 in the kit, so with a flat tail gm falls as about 1/T and the
       cutoff spread over the corners leaves almost no window.
     - serious
     - A replica servo was planned. The flat tail kept instead spans 3.70 to 6.57 MHz over the
       corners once C1 is centred (gm exponent -0.93 at IC 2 and -0.91 at IC 12, ``make ekv``), and
       the matched tail path keeps mismatch inside the rest of the window (case 21).
     - cutoff_narrow and cutoff_wide at five corners; the sampled cutoff rows
   * - 2
     - With K = 5 the node Y CMFB loop has under 55 degrees, and breaking it at one cell moves the
       load-gate capacitance off the driver, so a wrong bench reads a healthy margin.
     - serious
     - K = 2, loads at L = 1 um. The cmfb bench breaks both cells of a node at cmfb/pgate on
       ``biquad_core`` and drives them alike with Tian's two injections.
     - cmfb_pm at five corners, both nodes, both modes (79.8 degrees least, fast_cold);
       cell_cmfb_pm on the drawn cell; tests/test_tian.py checks the script on two loops of known
       margin
   * - 3
     - Extracted netlists renumber devices, so ``@m`` probes in a saturation bench void the run.
     - serious
     - Command bench that walks ``$SIGNOFF_NETLIST`` by device type, reads vsat and ids, and fails
       on a short device count.
     - saturation (slow_cold) and saturation_every_corner; tests/test_headroom.py forces an NMOS
       and a PMOS into triode
   * - 4
     - The load's overdrive leaves the CMFB pair no VDS at slow_cold.
     - serious
     - Loads at IC 2.6 to 5.4 and L = 1 um. The DDA pair was moved to IC 11 because its own VGS
       buys it VDS (doc/failures.rst).
     - headroom bench at five corners: 56 mV at slow_cold, 52 mV at slow_hot
   * - 5
     - At IC 12 the input pair needs 0.23 to 0.30 V of VDSsat, which fails at the hot fast corners
       with the input common mode 50 mV high.
     - serious
     - Input common-mode window VCM +- 20 mV, with the previous stage taking VCM from the pin.
     - headroom bench at both ends of the window at five corners, and at the crossing ff, 85 C,
       1.14 V (37 mV, doc/crossings.rst)
   * - 6
     - Noise was budgeted at the output, without flicker or switch noise.
     - serious
     - Input-referred .noise from one differential source with the 1 kohm source resistors, U0
       without a series switch and 5.6 um2 of gate, pass switches at 2.7 kohm.
     - dr_narrow and dr_wide at 85 C at five corners (47.0 and 51.5 dB worst)
   * - 7
     - Cell polarity undefined, so Gm4 could be crossed into a negative conductance and the filter
       would oscillate.
     - moderate
     - Current flows out of ``outp`` when ``inp`` is above ``inn``; Gm2 is crossed and Gm4
       diode-connected in ``netlist/biquad.spice``.
     - cell_gm_sign (cell_dc prints Gm with its sign); ac and function benches
   * - 8
     - slow_cold is not the tightest headroom corner.
     - moderate
     - Devices sized at their worst corner; the project adds a headroom row at every corner.
     - saturation_every_corner (37 mV least, at fast_hot, on the IREF diode); the crossings
   * - 9
     - f-3dB is not f0 once the cells' output conductance lowers Q.
     - moderate
     - f-3dB is measured and centred per mode (4.95 and 4.96 MHz at tt).
     - cutoff rows
   * - 10
     - CPU time about twice the first estimate.
     - moderate
     - Short benches: four periods for HD3, a coarse step for start-up. CI time is recorded in the
       README.
     - .ci/run prints its time
   * - 11
     - The servo would miss the 10 us start-up, and a start-up figure on the nodes alone would not
       see a wrong tail.
     - serious
     - The start-up figure waits for the tail diode's gate to settle within 1 % of tail current.
       The servo moved past the specification.
     - startup at five corners, both modes (1.82 us worst, slow_hot)
   * - 12
     - The replica's own CMFB loop had no capacitor and no bench.
     - serious
     - Moved past the specification with the servo; the rule stays for it.
     - none in this design
   * - 13
     - Under the servo the tail runs 1.45 times higher at slow_hot and the tail sink falls into
       triode.
     - serious
     - Tail sink W/L 24, now at L = 8 um. The flat tail does not raise the current at slow_hot.
     - saturation_every_corner
   * - 14
     - The servo holds the chord Iod/dV, not gm, so its cutoff spread is wider than first budgeted.
     - serious
     - cell_dc reports the chord-to-gm ratio (0.962 at 60 mV, 0.970 at 120 mV at tt). Moved past
       the specification with the servo.
     - cell_dc
   * - 15
     - A replica that is a gm_cell instance would take the planted mode fault too and hide it.
     - moderate
     - The planted fault patches gm_cell alone, in its schematic and its layout.
     - faults (cutoff_wide catches the swapped switch polarity)
   * - 16
     - A fixed comparison current would halve wide-mode gm under the servo.
     - moderate
     - Moved past the specification with the servo; the rule stays for it.
     - none in this design
   * - 17
     - Narrow-mode HD3 at slow_cold has under 3 dB of margin.
     - moderate
     - Measured at every corner; the flat tail keeps IC near 2.5 at slow_cold.
     - hd3_narrow at five corners (-45.8 dBc worst, at slow_cold)
   * - 18
     - Deleting every wire load of an extracted gm_cell also deletes the route of nodes X and Y,
       which the cell's extraction does not hold, so CI would read the cutoff about 5 % high.
     - serious
     - Every wire load of ``netlist/biquad.spice`` stands for route between blocks and stays with
       the extracted cell; the file held no estimate of a net inside gm_cell. The extraction adds
       about 55 fF on each output of a cell.
     - cutoff rows and sampled cutoff rows on the extracted cell
   * - 19
     - No replica output capacitor gives both the replica's CMFB loop and the servo loop their
       margin: 2 pF leaves the CMFB about 40 degrees, 8 pF leaves the servo about 13.
     - serious
     - Moved past the specification with the servo. Rule kept for it: about 8 pF a side on the
       replica's outputs as the servo's only integrator, later poles well above crossover.
     - none in this design
   * - 20
     - A start-up bench that judges settling against its own final value accepts a servo that
       settles 30 % low.
     - serious
     - No self-biased block in this design. Rule kept for the servo: the start-up bench also
       requires the final tail current within 2 % of the value from a separate operating point with
       the precharge off.
     - startup (tail bias, node common modes and output)
   * - 21
     - The cutoff left the window with mismatch: 30 samples at slow_hot gave a narrow-mode sigma of
       1.7 % and mean - 3 sigma of 3.41 MHz, and fast_cold reached 6.97 MHz at mean + 3 sigma. The
       locked cutoff rows carry no samples, so CI did not see it.
     - serious
     - The tail path is sized for current matching (1:2 cell mirror MTD 96/8 and MT 192/8, IREF
       pair 34/17, bank fingers 1.96/5.6 um) and drawn common-centroid in the cell; C1 is centred on
       the sampled ends.
     - cutoff_narrow_sampled and cutoff_wide_sampled at slow_hot and fast_cold (3.669 to 6.625 MHz);
       the 300-sample record (``make cutoff-samples``, doc/sizing.rst)
   * - 22
     - The VCM decoupling note gave a 0.5 kHz corner, where 24.8 kohm with 2 pF sits near 3 MHz,
       and VCM passes about 71 % of supply ripple.
     - minor
     - Note corrected in the bias schematic. The README's port table gives the pin's source
       impedance (24.5 kohm, corner 2.3 MHz) and supply transfer (0.71), from the vcm bench.
     - vcm bench (figures, no row); read
   * - 23
     - The leaf schematics were parts lists typed out from Python tables, with no wire.
     - moderate
     - gm_cell, bias and sf_buf are drawn in xschem with wires along the signal paths. Their
       netlists were compared once with the typed-out ones (same devices, sizes and nets), and the
       generator is gone.
     - LVS of the drawn gm_cell against its schematic (signoff/gm_cell.toml)
   * - 24
     - The results read as met over mismatch, where only the offset was sampled, at tt.
     - minor
     - The README names the sampled rows and their corners, and says which figures come from the
       extracted cell and which from the schematic.
     - read
   * - 25
     - This record named people as reviewers.
     - minor
     - Reworded with no actor.
     - read
   * - 26
     - The matching plan aimed at the shared mirrors and the easier corner. Per-cell tail errors
       add (the cutoff follows Gm2, Gm3 and Gm4), the cell's tail diode holds half the variance,
       and fast_cold narrow is the binding case.
     - serious
     - Sized at fast_cold in narrow mode from a simulated split, one group's mismatch at a time
       (``make variance-split``): before, MTD 56 %, IREF copy 27 %, MT 15 %, shares 7 %, bank diode
       2 % at fast_cold; after, the narrow sigma there fell from 2.26 % to 0.46 % (100 samples,
       schematic).
     - cutoff_narrow_spread and cutoff_wide_spread; the 300-sample record
   * - 27
     - The window at mean -+ 3 sigma alone accepted a sample sigma near 1.6 %, and 30 samples read
       sigma 20 % low on about 7 % of seed sets.
     - serious
     - Sigma/mean rows at most 0.7 % per mode at slow_hot and fast_cold beside the window rows; the
       design reads 0.23 to 0.37 % there, and a 300-sample run at both corners is recorded.
     - cutoff_narrow_spread and cutoff_wide_spread; the 300-sample record
   * - 28
     - Geometric centring does not give equal margin at mean -+ 3 sigma, because fast_cold has the
       larger sigma.
     - minor
     - C1 was set from the sampled ends of the extracted cell, not from the geometric mean: the
       30-sample rows leave 4.8 % to 3.5 MHz and 5.4 % to 7.0 MHz.
     - cutoff_narrow_sampled and cutoff_wide_sampled
   * - 29
     - One cell carrying a whole node's capacitance has half the node's loop gain, so its CMFB
       margin would read high.
     - minor
     - The cell_cmfb bench loads each output with its own half of node Y (half of C2, half of the
       route, one cell's input gates, the follower whole), and the filter's cmfb_pm on biquad_core
       stays the governing row.
     - cell_cmfb_pm (77.4 degrees least, fast_cold, extracted); cmfb_pm

Review of the tuning loop and of the landed filter
--------------------------------------------------

The calibrated mode was reviewed as a plan, by calculation from the landed filter's fitted figures
(cases 30 to 34), and the landed filter was reviewed by reading its sources, by short simulations at
conditions that CI does not use and by trying it as a new user would (cases 35 to 40). The
calibrated mode's figures below come from the tune bench (one d_cosim calibration a corner on the
extracted gm_cell and the schematics of the other blocks) and from ``make lock-terms``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 30
     - The lock point is not the cutoff. The cells' output conductance and excess phase, the
       follower's pole into the next stage, the square tone's harmonics at the two sampling
       instants, Gm compression and the sampler's delay each move it, and not alike in the two
       modes, so one centring might not serve both.
     - serious
     - The loop always calibrates in narrow mode (tune_ctrl holds the mode buffers narrow from CAL
       to DONE) and adds a fixed code offset after the search. The terms were simulated at the
       five corners (``make lock-terms``, doc/sizing.rst): the modes differ by 0.5 % or less, so one
       offset serves both. The next stage's load is in the loop, so the port table asks for
       1 pF +-0.1 pF on OUTP and OUTN in the calibrated mode.
     - cal_cutoff_narrow and cal_cutoff_wide at the five corners
   * - 31
     - Two calibrations a corner, a logic fault at every corner and sampled rows on transients
       would take an hour of CI on 8 cores.
     - serious
     - One d_cosim calibration a corner in narrow mode, both modes checked by .ac at its code;
       three settling periods a bit; the logic's bench runs once (no_corners). The trim search on
       .ac runs, for the sampled rows, comes with the calibrated mode's mismatch closure.
     - the CI time in the README
   * - 32
     - The calibrated code tracks no temperature, and the untrimmed cutoff moves about 0.3 %/K,
       so a few kelvin of drift use up the calibrated row's margin.
     - serious
     - The datasheet gives the drift per kelvin at a calibrated code and asks for a calibration at
       each receiver wake-up or after 2 K of die temperature. Tracking is a later mode.
     - ``make tune-records`` (the drift record)
   * - 33
     - A tone on the input near 5 MHz beats with the calibration tone and biases the vote.
     - serious
     - The port table requires the input below -40 dBFS from CAL to DONE; one calibration at tt
       with a 4.9 MHz tone at -40 dBFS is recorded.
     - ``make tune-records`` (the input record)
   * - 34
     - A closed unit's switch resistance is a loss that depends on the code and can't be centred.
     - moderate
     - Every unit's two series switches are sized for Ron C at most 0.05 ns at slow_hot (0.045 ns
       worst, C2 bank).
     - bank_switch_ron_c at the five corners
   * - 35
     - The README's main-job command failed in a fresh clone, because ``make sim`` built neither
       the GDS nor the model that the configuration reads.
     - serious
     - ``make sim`` depends on the netlists, the GDS, the compiled model and the compiled logic.
     - ``make sim`` in a fresh clone with an empty HOME
   * - 36
     - A wide-to-narrow mode change dipped the output common mode by about 160 mV (modestep deck,
       tt), because the CMFB's extra share stepped off at once while the tail followed its 2,300
       um2 of gate. The calibrated mode changes the mode at CAL and at DONE.
     - moderate
     - The CMFB tails are mirrors of the cell's own tail diode, so they carry a quarter of the tail
       at every instant; the bias block lost its CMFB shares. The function bench changes the mode
       both ways, and a row holds the output common-mode excursion.
     - mode_change_excursion at the five corners
   * - 37
     - The input row was not common-centroid (narrow-mode centroids 0.86 um apart), though the
       documents said so.
     - minor
     - Two half-width fingers a unit in the mirror-symmetric row x U2P U1N U2N U1P U0P U0N U0N U0P
       U1P U2N U1N U2P x; the gm_cell configuration passes DRC and LVS with it.
     - signoff/gm_cell.toml; the offset rows
   * - 38
     - Wire loads that the drawn cell shows to be short: the cmfb-to-pgate join (56 um, estimated
       at 20 um) and yp and yn, which cross the cell because its p-side pins sit on the left and
       its n-side pins on the right. The bias block's internal nets had no estimate.
     - minor
     - pgate 60 um, yp and yn 300 um, IREF 100 um; pref and pcas 400 um, nb 50 um, n1 20 um and
       caln 50 um inside the bias schematic. C1 was recentred (73.8 um) for the extra load on Y.
     - the filter's rows with the new estimates
   * - 39
     - Documents that disagreed with their runs: the worst passband gain, stale figures in the
       failure notes, the VCM note in the bias schematic, size notes on MN2, U0 and the pass
       switch. The model records' IM3 measurement had no test.
     - minor
     - Corrected from the runs they cite (MN2 carries 1.7 uA at tt, the pass switch reads 3.1 kohm
       at slow_cold), and a test with a known two-tone answer.
     - read against the CI run; tests/test_model_records.py
   * - 40
     - Two runs of the layout script at once raced in the kit's PCell library, which writes its
       preprocessed modules to the temporary folder under fixed names.
     - serious
     - Each run of layout/gm_cell.py imports the library with a temporary folder of its own.
     - a test that runs the script four times at once; the faults in CI

Review of the tuning loop's first cut and of the revised plan
-------------------------------------------------------------

The first cut of the calibrated mode (a 6-bit bank, the detector on OUTP and OUTN, a fixed code
offset) was reviewed by reading its blocks and logic and by calibrations and fixed-code transients at
slow_hot and at conditions that CI does not use (cases 41 to 51). The revised plan was then reviewed
by reading and arithmetic from the first cut's measured terms (cases 52 to 57). The loop was rebuilt
after both. Unless a row names another run, its figures come from the tune bench at the five corners
(``make tune-corners``, doc/records/tune_corners.txt) with the extracted gm_cell and the schematics of
the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 41
     - The search voted on a bank that was still moving. The off units' plates crept up through a
       subthreshold keeper for microseconds after each code step (0.33 V by the first vote on the
       MSB at slow_hot), so the detector's difference wandered across zero during a bit's votes and
       the search ended one code off the settled answer.
     - serious
     - The keeper is gone. An off plate stays at VSS, where its own switch left it with no voltage
       across the open channel, and ``clear`` closes every unit once in reset (without a clock) and
       for the first tone period of each calibration, so a plate that the supply ramp lifted is back
       at VSS before the first vote. Nothing holds the plates after DONE, so nothing draws current
       for them.
     - the plate-step record (``make plate-steps``, doc/records/plate_steps.txt); cap_bank_step at the
       five corners
   * - 42
     - A fixed code offset can't centre a lock error that is a fraction of frequency with a step that
       is a fixed capacitance, and the search truncates.
     - serious
     - Seven bits with an LSB of 0.6 % of C_nom, and a correction in proportion after the search,
       c = s + ((K (s + N0) + H + 512) >> 10), with K, N0 and H chosen from the five corners'
       calibrations and the cutoff at every code (``make correction``, doc/sizing.rst).
     - cal_cutoff_narrow and cal_cutoff_wide; cal_cutoff_narrow_aim and cal_cutoff_wide_aim at
       5 MHz -+1.5 %
   * - 43
     - The calibration bench passed with a dead detector, because the code that a stuck decision
       leaves happened to fall inside the row at slow_hot.
     - serious
     - The tune bench prints the search's result and fails when it ends at either end of the code,
       when the correction clamps, or when the raw decisions follow fewer than half of the swaps.
       The detector_ends bench holds the bank at code 0 and at code 127 and counts wrong decisions,
       and the fault decision_stuck is aimed at it.
     - detector_ends_low and detector_ends_high at the five corners; the fault decision_stuck
   * - 44
     - The output's load and follower were inside the loop: 0.4 % of lock per 100 fF on OUTP and
       OUTN.
     - moderate
     - The detector senses cal_follower, a full-size replica of sf_buf from Y into an on-chip MIM
       load that gives it the follower's pole with 1 pF on the outputs.
     - the load-swing calibrations (``make tune-records``, doc/records/tune_load.txt)
   * - 45
     - DONE rose 200 ns after calen fell, before the mode's return and the final code step had
       settled.
     - moderate
     - DONE rises DONE_WAIT clock periods after calen falls, and the tune bench reads the output
       common mode at DONE against its level 1.5 us later.
     - cal_done_settled at the five corners
   * - 46
     - The second sampling instant passed one gate more than the first.
     - minor
     - The two strobes now pass the same OAI21 and the same two-inverter lag to the shorts that set
       the samples, and sample alone passes one light entry inverter, because a falling and a
       rising strobe can't reach falling gates through the same count. The residual skew is
       +26 to +60 ps over the corners (detector bench).
     - the detector bench's skew figures, doc/sizing.rst
   * - 47
     - A stopped clock froze the calibration on, with the tone's DC current on X and the detector
       drawing current, and no time-out.
     - minor
     - The port table asks for CLK from CAL to DONE.
     - the README's port table
   * - 48
     - A CAL held high through reset started a calibration while DONE stood high for about 325 ns,
       and what DONE said after a mid-run reset was not written down.
     - moderate
     - DONE is masked, without a clock, while CAL is high and not yet taken up by the synchroniser,
       so a CAL held through reset gives one calibration and no DONE pulse before it. With CAL low,
       DONE high after RSTN means the reset code 58 (the untrimmed filter).
     - tune_ctrl's testbench (CAL through reset, RSTN mid-run, CAL with the clock stopped); the
       calibration with CAL tied high (doc/records/tune_tt.txt)
   * - 49
     - The tune bench wrote the compiled logic's absolute path into the deck, and ngspice lowercases
       it, so a clone under a folder with capitals failed late.
     - minor
     - The .vvp is copied beside the deck and named without a path.
     - tests/test_tune.py runs the logic through its bridges from a folder with capitals
   * - 50
     - About thirty figures in the documents disagreed with the runs they cited, and the records
       behind some were not committed.
     - moderate
     - The calibrated tables are generated by records/calibrated_tables.py from records committed in
       doc/records, each with the command that made it, and each prose figure names its run.
     - doc/tables; doc/records
   * - 51
     - The detector was one sheet of 163 devices, the bank's unit slice was typed out six times,
       and the command benches borrowed their run helpers from other scripts.
     - minor
     - The detector is a hand-written level over its leaves (preamp, sampling network, gain stages,
       store, latch, gates and delays), the bank places seven cap_unit instances, and
       measure/spice.py runs ngspice and reads its figures for every command bench.
     - a reader; the headroom bench's device count
   * - 52
     - Sensing Y instead of the output would widen the lock's spread, because the follower's term
       rises with temperature while the rest fall.
     - serious
     - The replica keeps the follower's term and drops the next stage's load.
     - the lock terms (``make lock-terms``, doc/records/lock_terms.txt)
   * - 53
     - The decision's noise was in no budget, and a transient can't show it.
     - serious
     - 97 fF sampling capacitors and a larger preamp put the detector and the replica at 0.21 to
       0.23 % of frequency per vote (``make detector-noise``). The filter's own noise at Y is not
       in that figure.
     - the detector's noise record in doc/sizing.rst
   * - 54
     - No keeper settles an off plate in time, and a precharge from VCM dips it.
     - serious
     - Plates at VSS, as case 41.
     - as case 41
   * - 55
     - The correction's arithmetic missed its budget with K / 64 steps.
     - serious
     - K / 1024 steps with an added half and a shift; the testbench checks the correction at every
       search result against a reference in real arithmetic.
     - tune_rtl_failures; the calibrated rows
   * - 56
     - Seven bits and a settling wait would take each calibration past 19 us.
     - moderate
     - A bit ends when five decisions agree (at most nine) and the start waits four periods.
     - cal_time at the five corners
   * - 57
     - A -40 dBFS input tone at 5 MHz in step with the calibration moved the first cut's lock by a
       code.
     - moderate
     - The port table asks for the input below -50 dBFS from CAL to DONE.
     - the input record (``make tune-records``, doc/records/tune_tt.txt)
