The input cell
==============

Each input of the ZC-CDTA (P and N) is one input cell. It follows Eq. 6 of
"Design of positive feedback driven current-mode amplifiers Z-Copy CDBA and
CDTA, and filter applications" (Section 3), with our own device names, and it
is drawn in blocks/zc_cdta/input_cell.sch. The input X is the source of the
PMOS common-gate device M1, which the I1 source feeds from VDD. M1's drain
goes to the NMOS diode M3 at Y. M4 copies the M3 current into the PMOS diode
M2 at W, and W drives the gate of M1. A current into X raises the M1 and M3
currents, M4 pulls W down, and W takes the gate of M1 with it, so X moves
less than it would with a fixed gate. That is the positive feedback, and its
loop gain T sets the input resistance, close to (1 - T) / gm1.

We want rin well under 10 kohm, so T must be high, and the real part of the
input impedance must stay positive, so T must stay below one. T is set by
current ratios rather than by the gm/ID of unlike devices:

    T = gm1 gm4 / (gm2 gm3), about (g1 / g2) k I1 / (k I3 + Ie)

with g = gm/ID, k the M4 to M3 ratio, I3 the M3 current and Ie an extra
current that the Ie sink draws from W besides k I3. M1 and M2 share one
channel length (1 um), so their threshold moves together over process. M1 is
wide and runs in weak inversion, M2 is narrow and runs in moderate inversion,
and the difference of their gate voltages is the headroom VDD - VX of the I1
source.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - VDD, VSS
     - supply
   * - X
     - current input (P or N of the amplifier), about VDD - 0.19 V
   * - Y
     - gate of M3, for the copies that will carry the signal to Z
   * - VBP, VBN, VCN
     - bias lines from the bias block (VBN is its IREF node)

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Current at tt (uA)
     - Use
   * - I1 source
     - 12 PMOS units of W = 2, L = 8
     - 1.48
     - feeds X, gate on VBP
   * - M1
     - PMOS, W = 160 in 8 fingers, L = 1, own n-well on X
     - 1.48
     - common-gate input
   * - M3 and its cascode
     - 6 NMOS units of W = 2, L = 8, cascodes W = 2, L = 1 on VCN
     - 0.99
     - diode at Y, low-voltage cascode mirror
   * - Y sink
     - 4 NMOS units of W = 1, L = 16, cascodes W = 1, L = 1 on VCN
     - 0.49
     - returns part of I1 (I3 at two thirds of I1)
   * - M4 and its cascode
     - 1 NMOS unit of W = 2, L = 8, cascode W = 2, L = 1
     - 0.17
     - copy of M3 into W, k = 1/6
   * - M2
     - PMOS diode, W = 0.52, L = 1
     - 0.54
     - sets W
   * - Ie sink
     - 3 NMOS units of W = 1, L = 16
     - 0.37
     - extra current in M2

The bias block (blocks/zc_cdta/input_bias.sch) takes the 0.5 uA of IREF into
an NMOS diode of four sink units, which is VBN for every sink. Two sink units
pull 0.25 uA from a PMOS diode of two source units (VBP), and two more source
units feed a diode stacked on a long device, which gives the cascode bias VCN
about 0.2 V above the gate of M3. With the bias block and one cell the supply
current at tt is 3.02 uA, which is IREF and 0.5 uA of bias generator plus
2.02 uA for the cell, as the current budget of the plan has it. Every matched
device is drawn as separate units of one size, so that the I1 sources and Y
sinks of both cells can be placed as one common-centroid group, and every
unit draws its own mismatch in a Monte Carlo run.

At tt X sits about 0.196 V below VDD, and the drain of M3 near 0.21 V. M1
runs at a gm/ID of about 18, M2 at about 10 and M3 at about 18. The plain
common-gate version (blocks/zc_cdta/input_cell_cg.sch) replaces M4 and its
cascode by a fourth Ie unit, so W is a fixed bias and rin is about 1 / gm1.

DC input range
--------------

A DC current i into X adds to both the M1 and the M3 current, and since
k I1 is below k I3 + Ie, a positive i always raises T. In the biquad N1 takes
XP1 + XP2, and with each X output limited to about IB / 2 (IB1 = 0.44 uA and
IB2 = 0.22 uA) that is up to 0.33 uA in either direction. The DC input range
of P and N is therefore -0.35 to +0.35 uA, and the transconductor must keep
each X output within IB / 2. Tuned to the top of the IB range with the same
2:1 ratio, the two outputs could return 0.375 uA, which the design review
keeps open as DR20. The testbench runs at zero input and at both ends
of the range. T rises by about 14 % at +0.35 uA, so T at zero input is sized
low enough to stay below one there, and high enough to keep rin under
10 kohm at zero input.

Testbench and Eq. 6
-------------------

benches/input_cell.sp (written by ``make bench``) holds the bias block, one
cell and an AC current source of 1 A at X with a DC part ``idc``, so v(x) reads
as Zin. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``rin_kohm``
     - |Zin| at 1 kHz
   * - ``re_min_ohm``
     - least real part of Zin from 10 Hz to 10 MHz
   * - ``phase_max_deg``
     - largest phase magnitude of Zin over the same band
   * - ``vdd_vx_v``, ``vsd_i1_v``
     - VDD - VX, which is also the source-drain voltage of the I1 source
   * - ``loss_pct``
     - share of a 1 kHz input current that goes into the I1 source and the
       Y sink, from their output conductances and the AC voltages at X and Y
   * - ``dc_error_na``
     - I1 less the Y sink less the nominal I3 of 1 uA, the DC current that
       the M3 copies will carry to Z
   * - ``op_m1_gm`` ... ``op_m4_gds``
     - gm and gds of M1 to M4 at the operating point, summed over units

study/eq6.py takes the operating-point lines and gives rin from Eq. 6 and the
effective loop gain T = gm1 gm4 / ((gds4 + gm2 + gds2) (gds1 + gm3 + gds3)),
with rin = (gds1 + gm3 + gds3) (1 - T) / (gm1 gm3). Eq. 7 is the same
expression for the paper's P-terminal devices. Its tests work a case out by
hand, check a difference just past 10 % in each direction, and refuse a
missing device and garbled lines. At zero input Eq. 6 reads 7.0 to 9.5 %
above the .ac figure over the 12 corners, within the 10 % asked of it but
not by much. Eq. 6 leaves out the Ie sink and the cascodes, and their small
conductances shift T by about 1 %, which 1 / (1 - T) magnifies. The gap grows
with T (9.5 % at sf_hot_high), and at +0.35 uA, where T nears one, it is 22 %
at tt and 128 % at ss_hot_low. Eq. 6 is therefore a good guide to T at zero
input and nothing more near T = 1.

CI runs the testbench at tt, ss_cold_low, ff_hot_high and ss_hot_low (the
corner of the largest T) at zero and both ends of the input range
(tests/test_input_cell.py). It requires rin at most
10 kohm and Eq. 6 within 10 % at zero input, a positive real part,
VDD - VX at least four thermal voltages plus 30 mV, and a loss under 1 %
everywhere. A second simulation with 0 V sources in series with every I1 and
Y-sink unit reads the lost current directly, and it agrees with
``loss_pct`` within 10 %.

Study
-----

``make study`` netlists the schematics with xschem, patches a copy of the
cell with the feedback fault, and runs ``python -m study.input_cell`` over the
12 corners of the ZC-CDTA specification (each at zero and both ends of the
input range, with the plain common gate and the patched cell at zero) and 40
mismatch samples (seeds 5000 to 5039) at tt at zero and +0.35 uA, at
ss_hot_low at +0.35 uA and at fs_cold_low at zero input. It writes
the tables below into doc/study/, every run into
doc/study/input_cell_runs.csv, and the figures. The tables were made by
``make study`` on commit 8d611d4. The two corners with
res and cap set use the same transistor models as ss_hot_low and
ff_cold_high and give the same figures, because the cell has no resistor or
capacitor.

.. include:: study/input_cell_corners.rst

.. include:: study/input_cell_spread.rst

Over the corners T lies between 0.757 (ff_cold_high) and 0.857
(ss_hot_low), rin between 5.15 and 7.72 kohm, and VDD - VX between 0.134 and
0.239 V. At +0.35 uA T reaches 0.971 at ss_hot_low, where the real part keeps
406 ohm, and at -0.35 uA rin roughly doubles. Over the samples T has a sigma
of 0.014 and rin stays at or below 9.75 kohm. These are the cell's margins:
2.5 % on rin in the worst sample and 2.9 % on T at the worst corner at the
top of the input range.

Mismatch at that worst corner is not covered. The study also runs the 40
samples at ss_hot_low with +0.35 uA, and there T reaches 0.943 to 0.993 and
the real part is negative in 4 of the 40 samples (lowest -309 ohm). This case
is listed as a miss. Closing it needs a smaller spread of T over temperature
or over mismatch, because lowering T at tt would take rin over 10 kohm in the
samples there. The current ratios hold well (I1 / I2 stays between 2.70 and
2.74 over the corners in the study's operating points), and the spread comes
from g1 / g2, which goes from 1.71 at ff_cold_high to 1.90 at ss_hot_low
because M2's gm/ID falls faster with temperature in moderate inversion than
M1's does in weak inversion.

.. include:: study/input_cell_hot.rst

The least headroom for the I1 source is at fs_cold_low, where four thermal
voltages and 30 mV ask 0.110 V. Over the 40 samples there VDD - VX stays
between 0.116 and 0.157 V, with a sigma of 7.3 mV.

.. include:: study/input_cell_cold.rst

The DC current that the M3 copies will carry to Z has a sigma of 28 nA over
the samples, against the 10 nA of the z_offset_sigma stretch row of the
amplifier. Most of it comes from the I1 source and the Y sink, and the
common-centroid layout and larger units are the way to close it.

.. include:: study/input_cell_cg.rst

The plain common gate reads 32 to 39 kohm, about 1 / gm1. Its loss is
larger (up to 4.3 % at fs_cold_low), because the I1 source sees the higher
impedance.

.. figure:: study/zin_tt.png

   Input impedance at tt with and without the feedback pair.

.. figure:: study/zin_ff_cold_high.png

   At ff_cold_high, the corner of the largest rin after tt.

.. figure:: study/zin_ss_hot_low.png

   At ss_hot_low, the corner of the largest T.

Above about 100 kHz the loop gives way and |Zin| rises towards 1 / gm1, as the
plan expects. It then keeps rising to a peak of 100 to 180 kohm near 5 MHz,
in both versions, because M1's gate capacitance sits on the high-impedance W
node and the gate follows the source. The largest phase magnitude is 61 to
71 degrees, above the 60 degrees of the zin_phase stretch rows at every
corner. With the 1 pF source of the gain bench, |Zin| of 48 to 73 kohm at
2 MHz will cost bandwidth, and the amplifier's bandwidth rows must be checked
against it first in the next step.

Sizing attempts
---------------

Three sizings were simulated over ten of the corners (the two with res and cap
set add nothing for this cell), at zero and +0.35 uA, with scratch netlists of
the same circuit before the schematic was drawn.

1. M1 W = 80 um and M2 W = 0.42 um at L = 1 um, with small units (sinks
   W = 1, L = 4, I1 units W = 2, L = 2, M3 and M4 units W = 1, L = 2). T was
   0.81 to 0.89 and rin 4.7 to 7.7 kohm at zero input, but at +0.35 uA T
   passed one at ss_cold_low and ss_hot_low (1.02), and VDD - VX fell to
   0.10 V at fs_cold_low, where I1 dropped to 1.40 uA.
2. L = 2 um for M1 and M2 (M1 W = 200 um, M2 W = 1.05 um), with the units of
   the final design. T moved only from 0.776 to 0.825 over the corners and
   reached 0.966 at +0.35 uA, and rin stayed at or below 9.2 kohm in the 40
   samples. The 400 um2 of M1's gate on the W node, however, put |Zin| at
   120 kohm at 2 MHz, which the 1 pF source of the gain bench would not
   survive.
3. L = 1 um with M1 W = 160 um and M2 W = 0.6 um first, with units half to a
   quarter the area of the final ones (sinks W = 1, L = 8, I1 units W = 2,
   L = 4, M3 and M4 units W = 1, L = 4). The sigma of T over the samples was
   0.023 and rin reached 11.8 kohm in one sample, so the units were made two
   to four times larger, which took the sigma to about 0.013. With M2 at
   0.55 um rin still reached 10.1 kohm in one of the 40 samples of the
   study's seeds, and M2 went to 0.52 um to raise T. That is the design above,
   which meets every limit of the cell at every corner and in every sample.

Feedback fault
--------------

M4 must be 2.95 um wide instead of 2 um for the effective T from Eq. 6 to
reach 1.05 or more at every corner (at 2.9 um T stays at 1.038 at
ff_cold_high). A width of 2.95 um cannot be drawn from the unit devices of a
mirror primitive, though, so the planted fault adds a whole second M4 unit with
its cascode, which takes the ratio from 6:1 to 6:2.
tests/cases/faults/feedback_over_unity.patch makes that change in the
schematic, and ``make study`` runs the patched cell:

.. include:: study/input_cell_fault.rst

T is 1.30 to 1.45 and the real part at 10 Hz is negative at every corner,
from -10.7 to -18.5 kohm. The patch becomes the faults feedback_over_unity_p
and feedback_over_unity_n of the amplifier when the amplifier is drawn.
