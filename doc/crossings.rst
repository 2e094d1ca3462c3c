Crossings
=========

The locked corners move process, supply, temperature and the passives together. The specification's
ranges also allow them to cross, so we ran the filter once at five crossings, outside CI. The run is
``make crossings``, which calls ``signoff run records/crossings.toml``: the extracted gm_cell with the
bias and sf_buf schematics, each block's shortest bench (ac for the whole signal path and the
follower, cell_dc for one gm_cell, startup for the bias block) with the cmfb loops and the headroom
bench, judged against the same limits as the locked rows. It ended in SIGNOFF PASS, and every
figure below comes from that run. It was made on the filter before its last revision (CMFB tails
with their own bias shares, shorter route estimates, no capacitor banks or calibration blocks) and
has not been rerun since; the crossings of the calibrated mode come with its next step.

=============  =======  =====  ======  ========
Crossing       MOS      VDD    Temp    Passives
=============  =======  =====  ======  ========
ff_hot_low     ff       1.14   85 C    bcs
ss_bcs_cold    ss       1.14   -20 C   bcs
ss_bcs_hot     ss       1.14   85 C    bcs
ff_wcs_cold    ff       1.26   -20 C   wcs
ff_wcs_hot     ff       1.26   85 C    wcs
=============  =======  =====  ======  ========

==========================  ==========  ===========  ==========  ===========  ==========  ============
Figure                      ff_hot_low  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot  Limit
==========================  ==========  ===========  ==========  ===========  ==========  ============
Cutoff, narrow (MHz)        4.76        6.06         4.50        5.41         3.98        3.5 to 7.0
Cutoff, wide (MHz)          4.73        6.08         4.48        5.41         3.95        3.5 to 7.0
CMFB margin, least (deg)    81.5        81.8         82.7        81.8         82.8        at least 55
Start-up, slower mode (us)  1.60        1.73         1.82        1.47         1.55        at most 10
Saturation margin (mV)      37.3        56.3         51.7        63.8         37.3        at least 0
IC, narrow                  2.27        2.47         2.34        2.49         2.31        1.4 to 3
IC, wide                    13.7        14.8         14.0        14.9         14.0        8 to 19
Linear range ratio          2.26        2.24         2.25        2.24         2.26        at least 1.8
Gm at zero input (uS)       177         223          167         242          180         above 0
==========================  ==========  ===========  ==========  ===========  ==========  ============

No block stopped working and no row was missed, so no crossing is added to CI. The least saturation
margin at the two hot fast crossings belongs to the IREF diode MN0, whose VGS over VDSsat does not
depend on the supply. The cutoff runs from 3.95 to 6.08 MHz, inside the span of the locked corners,
because a fast process with slow capacitors, or the reverse, moves it both ways at once.
