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
to 30 uA a side), over the 0.9 mW limit. The cell mirrors are now 1:4, so the bias bank sends a quarter of each current. Wide-mode
power at tt is 0.64 mW.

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

The headroom bench now shows at least 50 mV on every bias device at every corner.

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
4.4 kohm with the input 60 mV below it. It is now W = 3 um (W/L 23), which gives 2.7 kohm in the
worst case.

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
