Sizing
======

The filter is four equal gm_cell transconductors on two grounded MIM pairs, a bias block and a
source-follower buffer. Every size below comes from the EKV charge-based relations with parameters
extracted from the kit, and was then checked in simulation. Unless a run is named otherwise, the
figures are from ``signoff run signoff/biquad.toml`` with the kit's typical models at 1.2 V and
27 C, on the extracted gm_cell and the bias and sf_buf schematics. A few come from one-off
simulations of a single device or capacitor made while sizing, and say so.

Device parameters
-----------------

The transconductor is sized with the EKV charge-based relations of C. Enz, *Fundamentals of Analog
& Mixed Signal VLSI Design, Exercise 2, with its solutions*, Problem 1. They need two numbers per
device type, the slope factor n and the specific current per square Ispec/(W/L), and we take both
from the kit's typical models (``mos_tt``) by simulating single devices.

The testbench ``benches/device_ekv.sp`` sweeps the gate of one sg13_lv_nmos and one sg13_lv_pmos of
W = 10 um, each at L = 1 um and L = 2 um. Source and bulk are at 0 and the drain is held at 0.6 V
(-0.6 V for the PMOS), so every device stays saturated. The gate runs from -0.4 V to 1.2 V in 1 mV
steps (in magnitude for the PMOS), and the sweep is repeated at -20, 27 and 85 C. The command below
runs ngspice and prints every figure of this section. It also writes the table to
``build/ekv/ekv.csv``.

.. code-block:: sh

   make ekv        # python3 measure/ekv_extract.py --workdir build/ekv

gm is the numerical derivative of the drain current. The weak-inversion plateau of gm/Id gives
n = 1/(UT max(gm/Id)), corrected by the EKV efficiency at the IC of the peak. With n held, Ispec is
the least-squares fit of

.. math::

   \frac{g_m \, n U_T}{I_D} = \frac{2}{1 + \sqrt{1 + 4\,IC}}, \qquad IC = \frac{I_D}{I_{spec}}

over IC 0.1 to 30, with the points spaced evenly in log IC.

======  =======  ==========  ======  =========================
Type    L (um)   Temp (C)    n       Ispec per square (uA)
======  =======  ==========  ======  =========================
NMOS    1        -20         1.224   0.755
NMOS    1        27          1.218   0.791
NMOS    1        85          1.218   0.799
NMOS    2        -20         1.214   0.779
NMOS    2        27          1.210   0.805
NMOS    2        85          1.213   0.804
PMOS    1        -20         1.209   0.161
PMOS    1        27          1.220   0.194
PMOS    1        85          1.237   0.236
PMOS    2        -20         1.198   0.159
PMOS    2        27          1.210   0.192
PMOS    2        85          1.230   0.233
======  =======  ==========  ======  =========================

With these values the EKV curve stays within 1.3 % of the simulated NMOS gm/Id from IC 0.1 to 30.
For the PMOS it is within 3 % up to IC 12, and the simulated gm/Id falls 5 % to 7 % below the curve
at IC 30 because of mobility reduction. Note that the NMOS specific current barely moves with
temperature, whereas the PMOS one rises by about 45 % from -20 C to 85 C.

Temperature
~~~~~~~~~~~

The same sweeps give the temperature exponent x of gm ~ T^x for the NMOS at a drain current held
constant over temperature. The current is the one that gives IC 2 or IC 12 at 27 C, and x is
fitted over -20, 27 and 85 C in kelvin.

=========  ==========  ==========
IC         L = 1 um    L = 2 um
=========  ==========  ==========
2          -0.93       -0.97
12         -0.91       -0.95
=========  ==========  ==========

Both modes are therefore close to the weak-inversion 1/T law. With a tail current that is flat over
temperature, gm alone would move the cutoff by about +17 % at -20 C and -15 % at 85 C around its
value at 27 C. The filter runs from such a flat tail, and the whole-filter ac bench puts the cutoff
at 3.70 MHz (slow_hot) to 6.57 MHz (fast_cold) against the 3.5 to 7.0 MHz window, a span of 1.77 to
1. What is left of the window must hold the mismatch, which sets the tail path's sizes (see "Cutoff
over mismatch" below).

Integrating nodes
-----------------

Each node is a pair of grounded cap_cmim, one per side, so the differential capacitance is half of
one side. With equal cell transconductance G the biquad has f0 = G / (2 pi sqrt(C1 C2)) and
Q = sqrt(C2/C1), so C1 = 2 C2 gives Q = 0.707. The output conductance of the two cells on each node
lowers Q a little and moves f-3dB off f0, so we centre f-3dB itself.

The cells run at G = 203 uS (cell_dc at tt). The MIM sides are 74.1 um (node X) and 53.4 um
(node Y) square, about 8.2 pF and 4.29 pF each (the 76.1 um side measured 8.70 pF in an ac run of
the capacitor alone, typical model). The input gates of the next cells, the drains on the node, the
extracted cells' own wiring (about 55 fF on each output) and the estimated route (150 um a side,
310 fF) come on top. C2 stays at its first size, and C1 was trimmed so that mean -+ 3 sigma of the
cutoff at slow_hot and fast_cold leaves equal margins to the window (see "Cutoff over mismatch").
f-3dB then reads 4.95 MHz (narrow) and 4.96 MHz (wide) in the ac bench at tt. The four caps take
about 16,700 um2 of MIM.

Transconductor (gm_cell)
------------------------

The input pair is three equal unit pairs per side. U0 is always on, and U1 and U2 share a gate node
per side that a PMOS pass switch joins to the input in narrow mode and an NMOS pull-down holds at VSS
in wide mode.

================  ======================  ==========================================================
Device            W / L (um)              Reason
================  ======================  ==========================================================
units U0 to U2    3.7 / 1.5               W/L 2.47, Ispec 1.95 uA. 5.6 um2 of gate, L over 1 um
pass switch       3 / 0.13 (PMOS)         2.7 kohm at slow_hot with the input 60 mV under VCM
pull-down         0.5 / 0.13              off in narrow mode, holds the gate in wide mode
tail sink         192 / 8, 24 fingers     W/L 24 for VDSsat under 0.1 V; area for the cutoff's matching
tail diode        96 / 8, 12 fingers      1:2 of the sink, fed 12.5 or 27.5 uA by the bias bank
loads             28 / 1, 4 fingers       IC 2.6 (narrow) and 5.4 (wide)
CMFB diode        14 / 1, 2 fingers       K = 2 to each load
sense diode       14 / 1, 2 fingers       equal VDS on both halves of the DDA
DDA pair          1.6 / 2, 2 fingers      IC 11 at 7 uA, for the pair's VDS at slow_hot
CMFB tails        48 / 8, 6 fingers       mirrored from MTD, Itail/4 each, so the K = 2 loads carry
                                          Itail/2 at every instant, mode changes included
================  ======================  ==========================================================

The bias bank sends 25 uA of tail in narrow mode and 55 uA in wide mode (bank shares times the
cell's 1:2 mirror). The sink's drain sits above its diode's, and the model's output conductance at
this low current density makes the tail 27.0 uA (narrow) and 55.0 uA (wide) at tt. The cell_dc
bench reads the tail from a copy of the sink biased at the cell's own itail and tail voltages,
because the devices of the extracted cell can't be probed. At those currents it reads:

=====================================  ===========  ===========
Figure (cell_dc, tt)                   Narrow       Wide
=====================================  ===========  ===========
Tail current (simulated)               27.0 uA      55.0 uA
Gm at Vid = 0                          201.5 uS     202.0 uS
IC that Gm implies (n = 1.22)          2.39         14.3
IC of the EKV fit to the whole curve   2.31         14.2
EKV fit error (of the tail current)    1.2 %        0.15 %
Linear range (Gm down 10 %)            57 mV        128 mV
Chord Iod/Vid over Gm                  0.963 at     0.971 at
                                       60 mV        120 mV
=====================================  ===========  ===========

The linear range is 2.25 times wider in wide mode at the same Gm, which is the technique working.
The EKV relations would give equal Gm at IC 2 and IC 12 with twice the tail. The kit's model loses
about 7 % of gm to mobility reduction near IC 12, so the bank sends 2.2 times the narrow tail in wide
mode (44 fingers against 20). The sink's output conductance adds 8 % to the narrow tail and almost
nothing to the wide one, so the simulated ratio is 2.04, and the two modes' Gm agree within 0.4 %.
The wide-mode IC lands at 14.1.

The CMFB loop crosses unity where the DDA's gm, scaled by K and by the two cells on the node, meets
the node capacitance. The cmfb bench reads 82.7 to 85.1 degrees of margin at tt (80.7 least, at
fast_cold), so the load-gate pole sits well above the crossing.

Bias block (bias)
-----------------

The bench's 10 uA enters an NMOS diode (MN0, 34/17 um) under a cascode diode (MN0C, 8/2 um), and a
cascoded copy of it (MN1, MN1C) feeds the PMOS bank's diode. MN0 and MN1 are long because every
cell's tail follows their match (see below), and their W/L of 2 keeps the diode's VGS above its
VDSsat at fast_hot. Every bank output is one PMOS mirror device under one cascode, in fingers of
1.96/5.6 um (mirror) and 1.96/2.8 um (cascode), 0.625 uA each (IC 9). Per cell the bank gives a
tail share of 20 fingers and an extra share of 24. NMOS switches on ``mode`` and ``moden`` steer
the extra share into the cell or into VSS, so the bank's currents never change. The cell's CMFB
tails are mirrors of its own tail diode, so they need no share of their own. The follower's 10 uA
comes from 16 fingers. Two more shares serve the calibration: four fingers (2.5 uA) for the tone
injector and eight (5 uA) for the detector. Each block opens its share's path with a series switch
outside a calibration, and the share's cascode then carries nothing.

The bank diode is plain, and the cascode gate comes from a W/L 1/6 PMOS diode fed 1.7 uA by MN2
(8.5/17 um, MN0's length). This puts the outputs' mirror devices at about 0.4 V of VSD. A
low-voltage cascode on the diode was tried in the first filter, but at fast_hot the bank runs near
weak inversion and its diode's VSG can't hold two devices in saturation (see the failure notes).
At slow_cold the bank's mirrors and cascodes have the least saturation margin of the filter,
56 mV (headroom bench).

VCM is an rppd divider of 35 and 85 kohm (0.708 VDD, 10 uA) with 2 pF of MIM decoupling. Two
inverters of minimum-length devices buffer MODE into ``mode`` and ``moden``.

Output buffer (sf_buf)
----------------------

Two NMOS followers (W/L 8/0.5) each carry 30 uA from a 3:1 sink mirror of the bias bank's 10 uA.
The passband gain of the whole filter is -2.2 dB at tt (ac bench).

Power
-----

The power bench reads 0.65 mW in wide mode at tt (limit 0.9 mW): 4 x 55 uA of tail, 4 x 27.5 uA
of CMFB (now mirrored from the tail diode, with no diode of its own), 4 x 27.5 uA of tail diodes
(the diode of the 1:2 mirror carries half the tail), 60 uA of followers and about 45 uA of
reference, divider and bank diodes. The calibration blocks draw leakage only outside a
calibration. During one the detector draws 188 uA and the replica follower 61 uA at tt (detector
and cal_follower benches).

Cutoff over mismatch
--------------------

The cutoff follows Gm2, Gm3 and Gm4 but not Gm1, about +0.6 % per % of tail current in Gm2 and Gm3
and -0.6 % in Gm4, so independent errors of the cells add rather than average, while an error common
to every cell (the IREF copy, the bank diode) moves it less. The first filter read a narrow-mode
sigma of 1.7 % at slow_hot in 30 samples, and its three-sigma span was wider than the window.

We measured where that variance comes from with ``make variance-split``: for each group of devices,
``records/variance_split.py`` sets ``mm_ok=0`` on every other MOS of the schematic netlists and runs
``signoff sim signoff/biquad.toml ac --samples 100 --schematic``, so only that group keeps its
mismatch draw. The share is the group's sigma squared over the sigma with every device drawing. The
first filter's figures come from the same script run in a checkout of that design; the shares add to
a little over 100 % because each group's sigma is itself an estimate from 100 samples.

=============================  ==================  ==================  ==================
Group (fast_cold)              First filter,       Now, narrow         Now, wide
                               narrow
=============================  ==================  ==================  ==================
every device                   2.26 % (100 %)      0.46 % (100 %)      0.37 % (100 %)
tail diode MTD                 1.69 % (56 %)       0.31 % (45 %)       0.21 % (31 %)
tail sink MT                   0.87 % (15 %)       0.22 % (23 %)       0.15 % (16 %)
IREF copy and cascode bias     1.17 % (27 %)       0.17 % (13 %)       0.14 % (14 %)
bank shares                    0.59 % (7 %)        0.15 % (10 %)       0.09 % (6 %)
bank diode MP0                 0.29 % (2 %)        0.11 % (5 %)        0.09 % (6 %)
input units                    0.08 %              0.07 % (2 %)        0.13 % (12 %)
loads and CMFB amplifier       under 0.07 %        under 0.05 %        under 0.05 %
=============================  ==================  ==================  ==================

=============================  ==================  ==================  ==================
Group (slow_hot)               First filter,       Now, narrow         Now, wide
                               narrow
=============================  ==================  ==================  ==================
every device                   1.64 % (100 %)      0.34 % (100 %)      0.29 % (100 %)
tail diode MTD                 1.20 % (54 %)       0.22 % (40 %)       0.14 % (23 %)
tail sink MT                   0.63 % (15 %)       0.16 % (21 %)       0.10 % (12 %)
IREF copy and cascode bias     0.83 % (26 %)       0.12 % (11 %)       0.10 % (11 %)
bank shares                    0.48 % (9 %)        0.12 % (13 %)       0.08 % (7 %)
bank diode MP0                 0.24 % (2 %)        0.09 % (7 %)        0.07 % (6 %)
input units                    0.08 %              0.07 % (4 %)        0.13 % (21 %)
loads and CMFB amplifier       under 0.07 %        under 0.05 %        0.07 % (6 %)
=============================  ==================  ==================  ==================

The plan's estimate for slow_hot in narrow mode (MTD 50 %, IREF copy 27 %, MT 12 %, PMOS shares 8 %,
bank diode 2 %) holds. Headroom pins each device's inversion level, so the tail path was sized by
area, at fast_cold in narrow mode, where the tail sink runs at the highest gm/Id:

- the cell mirror went from 1:4 to 1:2, which gives the diode half the sink's area instead of a
  quarter, and both went to L = 8 um at the same W/L (MTD 96/8, MT 192/8, 2,304 um2 of gate a cell);
- the IREF pair went to 34/17 um (578 um2 each), with MN2 at the same length;
- the bank's fingers went to 1.96/5.6 um (eight times the area, same W/L), its cascodes to
  1.96/2.8 um, and the tail shares doubled with the 1:2 mirror.

That is about 13,000 um2 of gate in the tail path's mirrors, more than the plan's 5,000 um2, because the plan's split
left 0.8 % at fast_cold against the 0.7 % row and 30 samples can read a sigma 20 % high. The failure
notes keep the three attempts. The bias lines now carry more gate capacitance, and start-up takes
1.8 us at slow_hot against the 10 us row.

C1 was then set so that mean - 3 sigma at slow_hot and mean + 3 sigma at fast_cold leave the same
margin to the window, on the extracted cell. The project's rows in ``signoff/biquad.toml`` hold both
the window at mean -+ 3 sigma and sigma over mean at most 0.7 % in each mode, with 30 fixed-seed
samples at slow_hot and fast_cold, and offset rows add 30 samples at slow_cold and fast_hot.

================================  ============  ============  ============  ============
Cutoff sigma over mean            slow_hot      slow_hot      fast_cold     fast_cold
                                  narrow        wide          narrow        wide
================================  ============  ============  ============  ============
first filter, 30 samples          1.68 %        1.29 %        2.34 %        1.79 %
first filter, 300 samples         1.64 %        1.16 %        2.26 %        1.64 %
now, 30 samples (CI rows)         0.28 %        0.23 %        0.37 %        0.29 %
now, 300 samples                  0.33 %        0.27 %        0.44 %        0.34 %
================================  ============  ============  ============  ============

The first filter's figures are sigma over the nominal cutoff from ``signoff sim signoff/biquad.toml
ac --samples 30`` and ``--samples 300`` on its schematic netlists, and its 300 samples at slow_hot
reached down to 3.41 MHz and at fast_cold up to 7.02 MHz. The present figures are on the extracted
gm_cell: the 30-sample ones from the CI rows, and the 300-sample ones from ``make cutoff-samples``.
That record gives a mean of 3.706 MHz (narrow) and 3.696 MHz (wide) at slow_hot and 6.555 and
6.566 MHz at fast_cold, and mean -+ 3 sigma from 3.666 to 6.642 MHz, which leaves 4.7 % to 3.5 MHz
and 5.1 % to 7.0 MHz. The 30-sample set reads a little low against the 300, as the rows allow for.

Capacitor bank
--------------

Each integrating node side is a ``cap_bank``: a fixed MIM from the node to VSS and seven
binary-weighted ``cap_unit`` leaves, each a MIM unit whose bottom plate an NMOS switches to VSS. All
four banks take the same code. A set bit closes its unit, so the capacitance rises with the code,
and ``clear`` closes every unit whatever the code. The figures in this section come from
``benches/cap_bank.sp`` (the schematics, one bank per node at the filter's MIM sides of 73.8 um and
53.4 um, all 128 codes at 5 MHz) and ``benches/cap_bank_step.sp`` (one C1-side bank in a transient),
each run by ``signoff sim signoff/biquad.toml BENCH --corner X`` at the five corners.

The instance parameters are the side of the single MIM that the bank replaces (``side``) and the
unit scale (``unit_scale``). The fixed MIM is drawn with side sqrt(side^2 - unit_scale x 2084 um2):
at the reset code 58 the closed units, the open units' residue and the units' edges add what
2084 um2 of MIM would, so the bank equals the MIM that it replaces and the untrimmed filter keeps its
figures. The junction part of the residue does not move with the MIM corner, so the error at code
58 moves by about 0.27 LSB between the slow and fast corners. We fitted the area to the middle of
that range rather than to tt, which leaves -0.13 to +0.15 LSB at the corners.

The C2 banks keep the unit scale of 0.586 (C_nom of Y over C_nom of X of the C1 units). C2/C1 moves
by 0.012 % over the 128 codes at tt and by 0.78 to 0.88 % at the other corners, where the MIM moves
and the bench's load estimate does not.

Units
~~~~~

The LSB is 0.6 % of C_nom on X (52.1 fF at tt), half the six-bit bank's smallest unit. The unit of
weight w (1 to 64) has a MIM worth 35.3 um2 x w x unit_scale at 1.5 fF/um2. The kit adds 40 aF per
um of perimeter, which makes a square of that area heavy by 1.8 % in the X bank's LSB unit and
2.3 % in the Y bank's, against 0.2 % in the MSB. The unit's side therefore solves
s^2 + 0.107 um x s = 35.3 um2 x w x unit_scale, and every unit is w times the LSB unit at tt. The steps
stay within 0.99 to 1.05 LSB at every corner, where the MIM's area term moves by 10 % and the edge
term does not.

Each unit has one NMOS switch of 1.3 um x w x unit_scale at L = 0.13 um, one finger a weight. Ron C
is 0.039 ns in every unit of the X bank at slow_hot and 0.041 ns in the Y bank, whose fingers are
0.76 um wide (the MSB of the X bank has 10.7 ohm). The bench reads Ron C from each closed plate at
code 127, where the plate carries j omega Ron C of the top's voltage. Minimum length is right here.
In a scratch deck at ff and 85 C the off conductance at zero VDS was 13 nS/um at L = 0.13 um and
70 nS/um at 0.25 um, while Ron W rose only 1.5 times (the kit's reverse short-channel effect).

An open unit's plate stays where its closed switch left it, at VSS, with zero VDS on the switch,
so no current moves it and no keeper is needed. A plate that has never been closed is another
matter. The supply ramp lifts it through its MIM to about 0.8 V, and it then creeps down on
leakage. This is why ``clear`` closes every unit: tune_ctrl asserts it asynchronously in reset and
for a tone period at the start of each calibration, so every plate is at VSS before the first vote.

The gate path of each unit is a NOR of ``code`` and ``clear`` and a driving inverter, both scaled
with the weight, so each switch sees the same gate edge. Per weight, the NOR has 0.15 um NMOS and
0.6 um PMOS, and the driver has a 0.4/0.13 um PMOS and a 0.15/10 um NMOS. The long pull-down is
there for the plate. A switch that opens leaves part of its channel charge and its gate overlap's
charge on the plate. With a 0.2/0.13 um pull-down the opened plates sat 17 to 20 mV under VSS at tt,
and with 0.15/1 um (the gate down to 10 % in 0.5 ns) 14 to 15 mV. With 0.15/10 um the gate takes
about 5 ns, the channel carries most of the charge to VSS while it still conducts, and the plates
sit 4 to 11 mV under VSS at the corners. What is left comes through the gate overlap below
threshold, which no edge rate removes. The long device costs gate leakage while a unit is open (see
the supply current below). The 0.15/1 um pull-down leaked an eighth as much at tt and a third as
much at fast_hot, and left the plates 11 to 15 mV under VSS (tt, fast_hot and slow_cold runs of
both benches).

Off plates
~~~~~~~~~~

``benches/cap_bank_step.sp`` ramps the supply over 1 us with the node held at 0.708 VDD through
5 kohm and the code at 58. ``clear`` follows the supply and falls at 1.5 us. The code then steps to
64 at 2 us (MSB up), 63 at 3 us (MSB down) and 64 at 4 us (MSB up). A second bank on the same code
never sees ``clear``. The figures are the largest magnitude of an open unit's plate from 600 ns
after each step (the first vote) to the next step, and the most that one plate moves in that
window.

==========  ===========  ==========  ============  ===============  ==================
Corner      Power-up,    MSB up      MSB down      Movement in a    Never cleared,
            code 58 (mV) (mV)        (mV)          window (mV)      code 58 (mV)
==========  ===========  ==========  ============  ===============  ==================
tt          7.8          9.9         7.6           0.02             835
slow_cold   8.7          11.4        9.2           0.0001           797
slow_hot    6.9          8.8         6.8           0.02             793
fast_cold   8.6          10.9        8.5           0.02             876
fast_hot    5.6          5.8         4.4           0.84             812
==========  ===========  ==========  ============  ===============  ==================

Every opened plate sits below VSS. Through its switch, with a VGS of the plate's few millivolts, it
returns towards VSS with a time constant of microseconds at fast_hot and much longer elsewhere, so
it moves by under 1 mV in a vote window. A plate's common-mode step on the node is its level times
Cu over the node's capacitance, a few millivolts at most. Since the plates sit at VSS before and after
a step, a closing unit draws no charge from the node, where the six-bit bank's lifted plates stepped
X by an estimated -0.3 V.

Loss and supply current
~~~~~~~~~~~~~~~~~~~~~~~

A switch held open at zero VDS still conducts in subthreshold, and at fast_hot that dominates the
bank's loss. The X bank's loss at 5 MHz falls from 2.24 uS at code 0 to 1.29 uS at code 58 and
0.16 uS at code 127 (the Y bank from 1.27 to 0.10 uS). At the other corners the open switches add
at most 0.06 uS, and the closed ones add omega^2 Ron C^2, up to 0.29 uS at slow_hot and code 127.
The six-bit bank's open switches saw VGS = -V(plate) and its loss spanned at most 0.3 uS over the
code. The design review (case 34) put 1.7 uS on X at about -0.9 % of lock, so this term must be
in the lock terms at fast_hot, and it follows the temperature. The switch width is the only lever,
and Ron C is within 20 % of its limit.

The two banks of the bench draw 0.41 uA from VDD at code 0 at tt, 0.05 to 0.13 uA at the slow
corners, 1.28 uA at fast_cold and 3.57 uA at fast_hot, almost all of it gate leakage of the open
units' long pull-downs. At code 127 or with ``clear`` high they draw at most 1.19 uA (fast_hot).

Figures over the corners
~~~~~~~~~~~~~~~~~~~~~~~~

Capacitances are for the X bank (unit scale 1). Range is the bank plus 0.5 pF of load, over C_nom.
The steps and the code-58 error are for both banks, and the loss is that of the X bank.

==========  ======  =======  ========  =======  ===========  =============  ===========  ========  ===========
Corner      Code 0  Code 58  Code 127  LSB      Range        Code 58        Steps        Ron C     Loss span
            (pF)    (pF)     (pF)      (fF)     (C_nom)      error (LSB)    (LSB)        (ns)      (uS)
==========  ======  =======  ========  =======  ===========  =============  ===========  ========  ===========
tt          5.158   8.181    11.78     52.1     0.652-1.414  -0.01, -0.01   0.99-1.03    0.029     0.14
slow_cold   5.662   8.990    12.95     57.4     0.649-1.416  -0.12, -0.13   0.99-1.05    0.035     0.24
slow_hot    5.666   8.994    12.95     57.4     0.649-1.416  -0.11, -0.12   0.99-1.05    0.041     0.23
fast_cold   4.652   7.369    10.60     46.8     0.655-1.412  +0.13, +0.13   0.99-1.01    0.022     0.10
fast_hot    4.656   7.373    10.61     46.9     0.655-1.412  +0.15, +0.15   0.99-1.02    0.027     2.09
==========  ======  =======  ========  =======  ===========  =============  ===========  ========  ===========

The LSB is 0.600 % of C_nom at tt, 0.604 to 0.610 % at the slow corners and 0.589 to 0.596 % at the
fast ones. The curve is monotonic at every corner.

C_eff and loss at 5 MHz against the code at tt:

======  ==============  ==============  ==============  ==============
Code    X bank (pF)     X loss (uS)     Y bank (pF)     Y loss (uS)
======  ==============  ==============  ==============  ==============
0       5.158           0.043           2.514           0.021
1       5.210           0.044           2.545           0.022
2       5.262           0.045           2.575           0.023
4       5.367           0.048           2.636           0.024
8       5.575           0.052           2.759           0.027
16      5.992           0.061           3.003           0.033
32      6.826           0.079           3.492           0.045
57      8.129           0.107           4.255           0.063
58      8.181           0.109           4.285           0.063
59      8.233           0.110           4.316           0.064
63      8.441           0.114           4.438           0.067
64      8.495           0.116           4.469           0.068
96      10.163          0.152           5.447           0.091
126     11.726          0.186           6.362           0.113
127     11.778          0.187           6.393           0.114
======  ==============  ==============  ==============  ==============

Tone injector
-------------

``cal_inject`` steers a tail current between Xp and Xn at the tone, and matched PMOS sources return
the tail's average, so the node's common mode does not move during a calibration. tone = 1 closes
the switch on Xp: the tail is drawn from Xp and Xp falls.

The per-side current fundamental I gives a single-ended swing of 0.87 I/G at f0 on each side, so
40 mV peak differential at X needs I = 4.7 uA and a tail of 7.3 uA. The ``ical`` pin takes four
fingers of the bias bank (2.5 uA). A diode of four 2/2 um fingers mirrors it into a tail of ten
(7.8 uA at tt, 15 % above the ratio because the tail's VDS is larger), and a copy of five feeds the
PMOS diode of the half-tail sources (12/4 um, 3.6 uA each). The copy sits under a replica of the
closed switch, so it sees the tail's VDS. The switches (2/0.13 um) run at full gate drive and
cascode the tail.

The two gate drives come from matched NOR gates, one fed through an inverter and the other through
a transmission gate, so they cross together. With calen = 0 both NOR outputs are low, the tail and
copy gates are held at VSS and the PMOS gates at VDD, and a series switch opens the ical path.

Figures from ``benches/cal_inject.sp`` (each node side at 8.75 pF with 5 kohm to VCM):

==========  ==========  ===========  ==============  ===========  ==============  ===============
Corner      Tail (uA)   I (uA)       CM residue      Skew (ps)    Delay from      Off current,
                                     (uA, %)                      tone (ps)       VDD / ical (nA)
==========  ==========  ===========  ==============  ===========  ==============  ===============
tt          7.78        4.95         0.16, 2.0       -9, +5       161             0.37 / 0.03
slow_cold   7.07        4.50         0.20, 2.8       -7, +5       214             0.02 / 0.00
slow_hot    7.42        4.72         0.19, 2.6       -10, +6      210             0.49 / 0.03
fast_cold   8.23        5.24         0.12, 1.4       -10, +3      126             0.69 / 0.02
fast_hot    8.42        5.36         0.10, 1.2       -13, +4      126             21.6 / 1.8
==========  ==========  ===========  ==============  ===========  ==============  ===============

Skew is the time between the two drives' half-supply crossings at a rising and a falling tone
edge. The delay from the tone pin moves by 90 ps over the corners, which moves the lock by about 0.2 %. The ical pin stays at least 0.80 V below VDD. Off, each
node keeps 8.8 to 9.3 fF of drain junction and a loss under 2.5 nS. In a private copy of the filter
(schematic cells, narrow mode, inputs at VCM, tail 7.8 uA at tt) node X swings 42.6 mV peak
differential at tt, 38.5 mV at slow_hot and 43.0 mV at fast_cold, and its common mode moves by
under 1 mV.

Replica follower (cal_follower)
-------------------------------

The detector no longer sits on OUTP and OUTN. ``cal_follower`` copies sf_buf from Y (two NMOS
followers of 8/0.5 um, sinks of 6/1 um mirrored 3:1 from sf_buf's own sink diode at ``isf``), so it
runs at the follower's inversion level and common mode and carries the follower's term of the lock.
Its outputs drive the detector and an on-chip MIM of 23.4 um a side (825 fF, typical) instead of the
next stage's 1 pF. A pass switch joins the sinks' gates to ``isf`` while ``calen`` is high, and with
``calen`` low it opens and a pull-down holds the gates at VSS, so the replica then draws leakage only.

The replica is a full copy, not a fraction. A quarter would need a quarter of the load, and its own
noise rises as the load falls: sf_buf into 1.11 pF puts 100 uV rms of differential noise on its
outputs (.noise, tt, a scratch deck), so a quarter-size copy would give about 200 uV per sample and
0.35 % of the lock per vote from the follower alone (see the noise table below).

The MIM was set so that the phase at 5 MHz equals sf_buf's into 1 pF plus the 110 fF route estimate
of OUTP, with the detector's input (about 90 fF a side with Miller) and a 50 um route estimate
(110 fF) on each replica output. ``benches/cal_follower.sp`` drives both from the same Y and reads
(``signoff sim signoff/biquad.toml cal_follower --corner C``, schematics):

==========  ===========  ===========  ===========  =======  ===========  ========  ============
Corner      Follower     Replica      Phase        Gain     Common       Replica   Replica off
            phase (deg)  phase (deg)  error (deg)  ratio    mode error   on (uA)   (nA)
                                                            (mV)
==========  ===========  ===========  ===========  =======  ===========  ========  ============
tt          -4.052       -4.049       +0.003       0.9998   0.000        60.7      3.2
slow_cold   -3.762       -4.056       -0.294       0.9994   0.000        56.9      0.04
slow_hot    -4.870       -5.175       -0.305       0.9992   0.000        58.7      9.6
fast_cold   -3.418       -3.192       +0.226       1.0001   0.000        63.0      1.4
fast_hot    -4.464       -4.095       +0.369       1.0003   0.000        63.9      120
==========  ===========  ===========  ===========  =======  ===========  ========  ============

The gain and the common mode follow sf_buf exactly, so the detector sees the same D per percent of
frequency as it did on the output. The phase error is the MIM's process spread against a load that
the bench holds fixed: the replica is slower where the MIM is large (slow corners) and faster where
it is small. At the lock's 0.81 degrees per percent (2Q radians per unit of frequency), the ends of
that range, -0.31 and +0.37 degrees, shift the lock by 0.38 and 0.46 % against the follower on 1 pF. The first cut's
output moved it +0.4 % per 100 fF of load, so the replica trades the load's tolerance for the MIM's.

Phase detector (detector)
-------------------------

The detector compares the replica's output a quarter and three quarters of a tone period after the
tone's rise. It keeps the first cut's circuit, now in one leaf a stage, joined by the hand-written
``detector`` in netlist/detector.spice:

=============  ===================================================================================
Leaf           Contents
=============  ===================================================================================
det_bias       ``calen`` inverters, the ``isam`` mirror with its series switches, ``pb``, the
               reference levels ``vr`` and ``vry`` and their pull-downs
det_preamp     continuous-time PMOS preamp, always on the replica's outputs
det_sample     track and swap switches with their dummies, the two CDS pairs and their resets
det_cross      second stage: crossed pairs on xa and xb into shared loads
det_gain       PMOS gain stage (third, fourth and the DC-coupled fifth)
det_store      series capacitors that hold a stage's offset, with their resets (``side``)
det_latch      StrongARM, its output inverters, the set-reset latch and the ``decision`` buffer
det_inv,       the strobe gates and delay lines (``wn``, ``wp``, ``l``)
det_nor2,
det_nand3,
det_oai21
=============  ===================================================================================

The fourth stage's store now has its side-to-side short like the others, so det_store serves all
three.

Decision noise
~~~~~~~~~~~~~~

About 0.8 mV of D per 1 % of frequency reaches the detector's input, as it reached the output before.
The noise of one vote is that of two samples 100 ns apart, which are independent, and each sample
holds the difference of the top and bottom plates of one CDS pair at the instant its resets open.
``records/detector_noise.sp`` (``make detector-noise``) runs .noise of that difference with every reset
and track switch closed, from Y through the replica and the preamp onto the sampling capacitors, so
the switches' kT/C is in the integral, and refers it to the replica's output by the gain at 1 MHz. A
second detector in the same deck gets the replica's DC level through noiseless 1 Hz filters, which
separates the replica's share. Figures in uV rms per vote and in % of the lock per vote:

==========  ==========  ===========  ==========  ===========  ==========  ===========
Corner      Detector    Detector     Replica     Replica      Whole       Whole
            (uV)        (%)          (uV)        (%)          (uV)        (%)
==========  ==========  ===========  ==========  ===========  ==========  ===========
tt          143         0.179        107         0.134        179         0.224
slow_hot    148         0.185        113         0.141        186         0.232
fast_cold   137         0.171        101         0.126        170         0.213
==========  ==========  ===========  ==========  ===========  ==========  ===========

With the first cut's sizes (24.6 fF pairs, a 10/0.13 um pair at 72 uA into 10.3 kohm) the same deck
read 346 uV per vote at tt from the detector alone, 0.43 %. Of today's 143 uV at tt, the pairs' kT/C
is about 73 uV (2kT/C across each pair, 97 fF, over the preamp's gain of 5.66 and two samples), and
the rest is the preamp's own noise. Both fall with a larger C and a larger gain, so the pairs went to
8 um MIM (97 fF) and the preamp to a 40/0.26 um pair at 71 uA a side into 6.2 kohm (gain 5.7 at tt,
gm/Id 14, outputs near 0.44 V). The record leaves out the filter's own noise at Y and the stages
after the sampling capacitors.

The price is the delay in front of the samples and the current. The preamp and the sampling network
put the instants that are compared 0.32 to 0.36 ns ahead of the strobes (below), where the first cut
sat about 0.1 ns ahead. A constant delay is taken out with the lock's mean, and its spread over the
corners, 44 ps, is about 0.1 % of the lock. The detector draws 188 uA at tt while it runs (first cut
114 uA).

Sampling instants
~~~~~~~~~~~~~~~~~

The first sample is taken as ``sample`` falls and the second as ``latch`` rises, and in both the
resets are NMOS, so a falling strobe must reach a falling gate through an even number of inverting
gates and a rising strobe through an odd number. The two paths can't have the same count. In the
first cut the second path passed one gate more (an inverter and two NAND2 against an inverter and a
NOR2). Now ``sample`` passes a light entry inverter and ``latch`` none, both then pass the same OAI21
(``rac`` and ``rbc``, with ``en`` and the delayed strobe as its other inputs) and the same two
L = 0.5 um inverters to the shorts ``rad`` and ``rbd``, whose opening sets each sample. Each strobe pin
drives two gate inputs.

The detector bench finds each instant with a 2 mV ramp 1 ns long across one strobe edge at a time,
from a stiff source: the stored difference over the bench's gain places the instant in the ramp,
against the strobe's own crossing of VDD/2 at the pin. A positive skew means the second instant sits
later after its strobe than the first (``signoff sim signoff/biquad.toml detector --corner C``, nominal
runs, schematic).

==========  ============  ============  ==========
Corner      First (ps)    Second (ps)   Skew (ps)
==========  ============  ============  ==========
tt          -341          -298          +43
slow_cold   -363          -335          +27
slow_hot    -357          -325          +32
fast_cold   -330          -271          +59
fast_hot    -319          -259          +60
==========  ============  ============  ==========

The first cut's block in the same bench read +89 ps at tt. Most of what is left is analog: while the
first sample is taken both CDS pairs load the preamp, and while the second is taken only one does,
so the preamp follows the input a little faster at the second instant. With the first cut's 24.6 fF
pairs the new gates gave +27 ps. The skew's spread over the corners, 33 ps, is about 0.07 % of the
lock at 0.2 % per 100 ps. Over the 30 mismatch samples of the offset runs its sigma is 4.1 ps at tt,
6.6 ps at slow_cold and 3.5 ps at fast_hot.

Offset and off state
~~~~~~~~~~~~~~~~~~~~

The detector bench drives each input as the replica does, through 2 kohm (its output resistance at
the follower's 70 MHz pole) into 0.935 pF (its MIM and route), at 0.40 V of common mode, with the
strobes at CLK / 4. It bisects the input step between the two sampling instants at which the
decision flips (3.9 uV resolution). The offset row samples tt in CI,
and slow_cold and fast_hot were sampled once with the same 30 seeds (``signoff sim
signoff/biquad.toml detector --corner C``, schematic).

==========  ============  ============  ===========  ============
Corner      Offset mean   Sigma         3 sigma      Off current
            (mV)          (mV)          (mV)         (nA)
==========  ============  ============  ===========  ============
tt          +0.000        0.020         0.059        9.1
slow_cold   -0.001        0.013         0.041        1.8
slow_hot                                             11
fast_cold                                            14
fast_hot    -0.000        0.037         0.110        143
==========  ============  ============  ===========  ============

The first cut's block read 0.11, 0.07 and 0.26 mV at three sigma at the same corners. The
0.110 mV at fast_hot is about 0.14 % of the lock as a dead zone.

The off current is leakage spread over many devices and reaches 143 nA at fast_hot (limit 500 nA);
slow_hot and fast_cold are from the nominal runs of the skew table.
Two simulator settings matter for this block: the latch decides from a few hundred microvolts,
which a 0.5 ns time step gets wrong, so its bench forces 50 ps steps from just before the latch
fires; and the held values on its floating nodes need ``reltol`` 1e-4 as a netlist option (at 1e-3
they move by about 0.5 mV).

Cutoff tuning loop
------------------

The calibrated mode sets one code on all four banks so that the filter's cutoff lands near 5 MHz. A
calibration runs in narrow mode (tune_ctrl holds the mode buffers narrow from CAL to DONE), injects a
square current at CLK / 4 into node X and compares the replica follower's output a quarter and three
quarters of a period after the tone's rise. The difference is zero where the replica lags the
injected current by 90 degrees, which is near, but not at, the filter's f0. The search truncates, and
tune_ctrl then corrects the result in proportion.

Lock terms
~~~~~~~~~~

``make lock-terms`` (doc/records/lock_terms.txt, doc/tables/lock_terms.rst) finds the lock from .ac
runs of the filter at every code, with the calibration blocks on and a probe current into node X:
first with Y's fundamental alone, then the replica's fundamental, then the replica's square-wave
response (odd harmonics to the 13th) at the two sampling instants. The same run reads the untrimmed
cutoff at every code in both modes (doc/records/CORNER_cutoff_MODE.txt), and with it the code that
gives 5 MHz.

.. include:: tables/lock_terms.rst

The .ac locks sit 2.0 (fast_hot) to 3.8 % (slow_hot) above 5 MHz in narrow mode. The calibration's
own locks, taken half a code above each search result, sit 3.3 (fast_hot) to 6.9 % (slow_cold) higher
still (5.3 to 10.7 % over 5 MHz), most at the slow corners: the injector's current lags the tone pin by
0.7 to 0.9 degrees (cal_inject bench), a fixed-code transient at slow_hot with the strobes stopped
lags the .ac response by a further 1.7 degrees, and the search truncates (half a code on average).
The transient needs the trapezoidal rule with a 2 ns step ceiling to read these terms at all, because
Gear's damping at a 10 ns ceiling lags the response by about 1.9 degrees (doc/failures.rst).

Correction
~~~~~~~~~~

A lock error that is a fraction of frequency needs a correction in proportion to the total
capacitance, which is N0 + c LSBs. N0 is the bank's fixed part, 0.652 C_nom over an LSB of 0.6 %
(109 LSB, cap_bank bench). ``make correction`` takes each corner's search result
(doc/records/tune_corners.txt) and its cutoff at every code, and picks the K (1 to 256) and H (steps
of 8) that give the least worst error over the five corners and both modes: K = 70 (6.8 %) and H =
1960. The residual is -2.5 to +2.9 % (doc/records/correction.txt, fast_hot wide to slow_cold wide),
against the -+1.5 % that the plan aimed at, because the lock's error still moves by about 3 % from
the slow to the fast corners and the modes part by up to 0.6 % at one code. Three attempts at that
spread are in doc/failures.rst. The margin to the 5 MHz -+3 % rows is 0.07 % at slow_cold.

.. include:: tables/calibrations.rst

Every calibration takes 12.98 us from CAL to DONE (4 start periods, 7 bits of 3 settling periods and
5 agreeing decisions, and DONE_WAIT), and the output common mode at DONE is within 0.2 mV of its level
1.5 us later, so DONE_WAIT = 16 clock periods leaves a wide margin against the 5 mV row.

Plates after a code step
~~~~~~~~~~~~~~~~~~~~~~~~

``make plate-steps`` (doc/records/plate_steps.txt) runs the filter, the replica and the detector at
slow_hot with the strobes at 5 MHz, steps the code's MSB down (66 to 2, next to the lock) and up (2 to
66) at 3 us, and compares the replica's sampled difference D at each following period with the same
code held from power-up. It also holds the stepped-down code for 20 us.

D falls by 0.85 mV a code at the lock. From the first vote on (three periods after the step), D
after the MSB-down step is within 8.7 uV (0.010 code) of the held code at every vote, and after the
MSB-up step within 0.9 uV (0.001 code) at the first vote and 0.014 code at the later ones. Over the
20 us hold it moves by at most 0.031 code. The step kicks X's common mode by 2.6 mV (down) and 13.5 mV
(up) and Y's by 2.5 and 5.5 mV, and at the first vote both are back within 0.12 mV. The first cut's
keeper, in the same kind of run at slow_hot (code 63 stepped to 3), moved D from +2.22 mV at the first
vote to -0.43 mV at the last and -0.76 mV 6 us later, against -1.00 mV held.

Conditions of the calibrated mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make tune-records`` (doc/records/tune_load.txt, doc/records/tune_tt.txt, doc/tables/loads.rst)
backs the port table's conditions. With 0.5 pF and with 2 pF on each output in place of 1 pF, the
calibrations at slow_hot and fast_cold set the same codes as with 1 pF (12 and 112), so the next
stage's load is out of the loop. A 5 MHz tone at -50 dBFS of the narrow full scale on the input, in
step with the calibration's tone, left the code at tt unchanged (55). At that code the cutoff moves
-0.29 %/K between -20 and 0 C in both modes, and -0.27 (narrow) and -0.28 %/K (wide) between 60 and
85 C.

.. include:: tables/loads.rst

The noise rows were run at the calibrated codes of slow_hot (12) and fast_cold (112) at 85 C (``make
noise-codes``, doc/records/noise_codes.txt): dynamic range 47.9 / 52.3 dB at slow_hot and 47.5 / 51.8 dB
at fast_cold (narrow / wide), inside the specification's 44 and 50 dB. The integrated noise follows
the cutoff that the code sets (114 / 137 uV at slow_hot, 120 / 146 uV at fast_cold).

Drawn cell (gm_cell)
--------------------

``layout/gm_cell.py`` places the kit's PCells, one instance per finger, in bands of one device type.
The NMOS bands sit in one ptap ring with a tie bar under every band, so no N+ point is farther than
6.0 um from a tie (``layout/rules.py``), and the PMOS bands sit above in one NWell with its own ntap
ring. Every row ends in dummies tied to its supply.

==================  =========================================================================
Group               Arrangement, left to right
==================  =========================================================================
input units         x U2P U1N U2N U1P U0P U0N U0N U0P U1P U2N U1N U2P x: two half-width fingers a
                    unit, mirror-symmetric, U0 at the centre
loads               x LP LN LP LN LN LP LN LP x
CMFB diodes         x CP CS CS CP x, between the two pass switches
tail                four equal rows of x T D T T D T T D T x (24 sink and 12 diode fingers)
DDA pairs           x A1 A2 A2 A1 B1 B2 B2 B1 x, each pair common-centroid
CMFB tails          two rows of 8/8 um fingers, x TA TB TA TB TA TB x over x TB TA TB TA TB TA x
==================  =========================================================================

Source, drain and gate straps run in Metal1 down or up to horizontal Metal2 tracks, and vertical
Metal3 columns outside the rings join the tracks of each net. outp, inp and gsp have their columns on
the left and outn, inn and gsn on the right, and the other nets have one on each side, so the two
halves see the same neighbours. No line is wide, so the wide-metal spacing rules find nothing to
measure. The cell is 124 x 123 um.

``signoff run signoff/gm_cell.toml`` passes the kit's DRC and Magic/Netgen LVS (the dummies dropped
as shorted) and extracts capacitance only. The extraction puts about 55 fF on each
output, 140 fF on the tail node and 390 fF on itail. Every extracted device carries
``pre_layout=0``, so the kit's model drops its pre-layout allowance for gate overlap and the overlap
is not counted twice. The filter configuration simulates this extracted netlist in every bench and
keeps every wire load of ``netlist/biquad.spice``, all of which stand for route between blocks.

The cell's own CMFB row loads each output with its own half of node Y: a cap_cmim of half C2's area,
305 fF of route, 130 fF on the cmfb-to-pgate join, the input gates of one more gm_cell for half of the cells' gates on the node, and
the follower whole (it can't be halved, and it adds about 5 fF, 0.2 % of the node). It reads 78.7
degrees least, at fast_cold (clean-clone CI run of this revision). The filter's own cmfb row on
``biquad_core``, 80.7 degrees least, stays the governing one.


Tuning loop logic (tune_ctrl)
-----------------------------

``rtl/tune_ctrl.sv`` runs the calibration from the 20 MHz clock. A tone period is four clock periods,
and the strobes keep the first cut's timing: ``tone`` is high for the first half, ``sample`` falls a
quarter period after the tone's rise and ``latch`` rises at three quarters. The decision is read two
clock periods after ``latch`` rose. A calibration goes through these steps (clock edges counted from
the edge on which the synchronised CAL starts it, three edges after CAL rises):

==================  ===================  ==========================================================
Step                Edges                What the outputs do
==================  ===================  ==========================================================
start               0 to 17              ``calen``, tone and strobes on; ``clear`` high for edges
                                         0 to 4, so every bank unit is closed for over a tone period
first trial         17                   code 64 (1000000)
each bit            4 (3 + n)            3 tone periods of settling, then n = 5 to 9 decisions, odd
                                         ones swapped and undone; the bit ends when five agree
last bit            F                    ``calen``, tone and strobes fall, the code shows s
correction          F + 4                the code becomes c, ``clamped`` is set if c was clamped
DONE                F + DONE_WAIT        DONE rises (DONE_WAIT = 16 for now, so 800 ns)
==================  ===================  ==========================================================

Five agreeing decisions settle a majority of nine whatever the other four would say, so the vote
keeps the nine-vote noise figure and ends early when the detector is clear. A noiseless calibration
takes 3 + 17 + 7 x 4 x 8 + 16 = 260 clock periods (13.0 us), and the longest possible one 372
(18.6 us). In the testbench, whose latch noise is 0.7 code rms, the longest was 324.

The correction is c = s + ((K (s + N0) + H + 512) >> 10), clamped to 0 to 127, where ``>>`` is an
arithmetic shift on a signed sum, so a negative correction rounds down as it should. K, N0 and H are
placeholders (72, 108 and 550) until the lock terms of the new loop are measured; with them c runs
from s + 8 at s = 0 to 127, clamped from s = 112 on. The reset code is 58, the first cut's 29 on a
bank with one more bit below.

With CAL low, RSTN puts the reset code on the bank and DONE high. ``clear`` is ``!rst_n`` ORed with a
flop, so the bank is cleared from power-up and holds the reset code with ``clear`` low as soon as RSTN
is released, with or without a clock. A CAL that the synchroniser has not passed yet masks DONE, so a
CAL held high through the reset gives one calibration after it and DONE stays low until that ends.
The mask lifts one clock period after the flop behind DONE falls, so the two never cross.

We checked the logic with ``python3 measure/tune_rtl.py WORK`` (the ``tune_rtl`` bench,
``signoff sim signoff/biquad.toml tune_rtl --corner tt``), which runs both testbenches in Icarus in
about 4 s. The self-checking bench drives three copies of tune_ctrl with their own phase models: the
placeholder correction, no correction (K, N0 and H at 0) and a negative one that clamps at code 0.
It checks every output at every clock against the sequence above, every decision of every bit
against the five-of-nine rule, and every correction against a reference computed with reals in the
bench. Targets run from below code 0 to above 127 (every s from 0 to 127 is seen), with detector
offsets of both signs and with latch noise, and it reruns CAL during a search and before DONE, CAL
held high through a reset, RSTN mid-run, CAL with the clock stopped and RSTN with the clock stopped.
It reads ``failures = 0`` on 415 calibrations, and the reset test reads ``unknowns = 0``. The routed
netlist of the flow below, with all three copies at the placeholder correction, also read
``failures = 0`` in Icarus (zero delay, once by hand).

``make flow`` runs the kit's stock OpenROAD flow (``flow/config.mk``, ``flow/tune_ctrl.sdc``: 50 ns
clock, derate 0.95 early and 1.05 late, 10 ns of input and output delay, 10 fF on every output) in
``build/flow``, and the ``tune_flow`` bench (``python3 measure/tune_flow.py``) reads the routed DRC
from the router's metrics and times the routed block with OpenSTA in OpenROAD at the slow and the
fast Liberty corner, one at a time. Figures from ``make flow`` and ``signoff sim signoff/biquad.toml
tune_flow --corner tt`` on this revision:

===================================  ===========================================================
Figure                               Value
===================================  ===========================================================
cells after synthesis                438, of which 42 flip-flops (sg13g2_dfrbpq_1), no latch
cell area after synthesis            5,929 um2, 35 % in flip-flops
cells after routing                  464 without fill, among them 9 clock buffers, 6 clock
                                     inverters and 49 timing-repair buffers
block                                157 x 157 um, 42 % of the core used
routed DRC                           0 (152 violations after the router's first pass)
worst setup slack                    29.460 ns (slow), 29.773 ns (fast), on RSTN to ``clear``
worst register-to-register setup     46.3 ns (slow), code[3] to code[1] through the correction
worst hold slack                     0.127 ns (fast), 0.301 ns (slow)
sample, latch and tone at the pins   0.821, 0.820 and 0.833 ns after the clock edge (slow, rising),
                                     each through one clock buffer, its flop and one output buffer
run times                            ``make flow`` 94 s with 2 cores; ``tune_flow`` 1 s; ``tune_rtl`` 4 s
===================================  ===========================================================

The worst setup path is the combinational one from RSTN to ``clear`` between the 10 ns input and
output delays, which the block meets with almost 30 ns to spare. The routed block, drawn by ``make
flow-plot``:

.. image:: tune_ctrl.png
