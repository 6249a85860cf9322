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
     - current input (P or N of the amplifier), about VDD - 0.2 V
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
     - 1.478
     - feeds X, gate on VBP
   * - M1
     - PMOS, W = 160 in 8 fingers, L = 1, own n-well on X
     - 1.478
     - common-gate input
   * - M3 and its cascode
     - 6 NMOS units of W = 2, L = 8, cascodes W = 2, L = 1 on VCN
     - 0.993
     - diode at Y, low-voltage cascode mirror
   * - Y sink
     - 4 NMOS units of W = 1, L = 16, cascodes W = 1, L = 1 on VCN
     - 0.485
     - returns part of I1 (I3 at two thirds of I1)
   * - M4 and its cascode
     - 1 NMOS unit of W = 2, L = 8, cascode W = 2, L = 1
     - 0.166
     - copy of M3 into W, k = 1/6
   * - M2
     - PMOS diode, W = 0.52, L = 1
     - 0.541
     - sets W
   * - Ie sink
     - 3 NMOS units of W = 1, L = 16
     - 0.376
     - extra current in M2

The currents are those of the study's currents table below at tt. The bias
block (blocks/zc_cdta/input_bias.sch) takes the 0.5 uA of IREF into an NMOS
diode of four sink units, which is VBN for every sink. Two sink units pull
0.25 uA from a PMOS diode of two source units (VBP), and two more source units
feed a diode stacked on a long device, which gives the cascode bias VCN about
0.2 V above the gate of M3. With the bias block and one cell the testbench
draws 3.02 uA from VDD at tt. That is the 0.5 uA of IREF, 2.02 uA for the
cell (I1 and M2) and about 0.5 uA for the bias generator, as the current
budget of the plan has it. Every matched device is drawn as separate units of
one size, so that the I1 sources and Y sinks of both cells can be placed as
one common-centroid group, and every unit draws its own mismatch in a Monte
Carlo run.

At tt X sits 0.196 V below VDD and the drain of M3 at 0.211 V. M1 runs at a
gm/ID of about 18, M2 at about 10 and M3 at about 18 (the operating-point
table below). The plain common-gate version (blocks/zc_cdta/input_cell_cg.sch)
replaces M4 and its cascode by a fourth Ie unit, so W is a fixed bias and rin
is about 1 / gm1.

Limits
------

The cell's limits come from the table of the input cell in "HIBLIP
architecture" (section Input cell) and from the re_zin rows of the amplifier's
specification. The study and the tests judge a run with the same function
(``judge`` in study/input_cell.py), and its names appear in the misses table.

.. list-table::
   :header-rows: 1

   * - Name
     - Limit
     - Judged on
   * - ``rin``
     - \|Zin\| at 1 kHz at most 10 kohm
     - runs at zero input
   * - ``t_window_bottom``
     - T from Eq. 6 at least the T at which Eq. 6 gives 10 kohm
     - runs at zero input
   * - ``t_window_top``
     - T from Eq. 6 at most 1 - 4 sigma at a corner, under 1 in a sample
     - every run
   * - ``re_zin``
     - least Re Zin from 10 Hz to 10 MHz above 0 ohm
     - every run
   * - ``headroom``
     - VDD - VX at least 4 kT/q + 30 mV at the corner's temperature
     - every run
   * - ``loss``
     - signal lost into the I1 source and the Y sink under 1 %
     - every run
   * - ``eq6``
     - rin from Eq. 6 within 10 % of the .ac figure
     - runs at zero input
   * - ``dc_error_sigma``
     - sigma of the DC error over a sample set at most 10 nA
     - each sample set at zero input

A run here is one ngspice run of the feedback cell, at a corner or in a
mismatch sample, at zero or at either end of the DC input range. rin and the
bottom of the T window are judged at zero input because the binding rin rows
of the amplifier apply no DC current. rin at -0.35 uA is held by the
amplifier's stretch rows rin_p_range and rin_n_range, and the cell reads
13.36 to 16.24 kohm there, so those rows will report a miss once the
amplifier's bench exists.

The sigma in the top of the T window is the largest sigma of T over the
study's four sample sets. Only four pairs of corner and input have samples,
so we take the largest rather than guess one for the other corners. In the
committed run it is 0.01798 (fs_cold_low at zero input), which puts the top
at 0.9281. A mismatch sample is judged against T under 1 instead, because
its own draw is what the 4 sigma stands for. Without samples the top cannot
be judged, and the study lists that as a miss. The plain common gate is a
reference and is not judged. Every run of the feedback fault must miss the
real part, and the study fails if one does not.

Of these limits, the real part, the headroom and Eq. 6 are met at every
corner, and rin is met in every run. The loss, both ends of the T window, the
real part in four samples and the sigma of the DC error are missed:

.. list-table::
   :header-rows: 1

   * - Limit
     - Result in the committed run
   * - ``rin``
     - met, at most 9.748 kohm (sample 5005 at tt)
   * - ``t_window_bottom``
     - missed in sample 5005 at tt (T 0.7459 against 0.7537) and at
       fs_cold_low (0.7253 against 0.7284), where Eq. 6 gives 10.32 and
       10.11 kohm although the .ac figure is 9.748 and 9.504 kohm
   * - ``t_window_top``
     - missed at +0.35 uA at ss_cold_low, ss_hot_low, ss_hot_low_rc_high,
       ff_hot_high, ff_hot_low, sf_hot_high and fs_hot_high, worst 0.9714 at
       ss_hot_low against 0.9281
   * - ``re_zin``
     - met at every corner, missed in 4 of the 40 samples at ss_hot_low and
       +0.35 uA (lowest -308.7 ohm)
   * - ``headroom``
     - met, at least 0.1164 V against 0.1104 V (fs_cold_low samples)
   * - ``loss``
     - missed at -0.35 uA at ff_cold_high and ff_cold_high_rc_low (1.152 %)
       and at fs_cold_low (1.592 %), and in 10 of the 40 samples at
       fs_cold_low at zero input (1.002 to 1.717 %)
   * - ``eq6``
     - met, at most 9.513 % off (sf_hot_high)
   * - ``dc_error_sigma``
     - missed, 27.97 nA at tt and 31.73 nA at fs_cold_low

The loss grows with rin and with the output conductance of the I1 source.
At -0.35 uA rin roughly doubles, and at the cold corners the I1 source has
the least headroom and the highest output conductance. The samples that miss
are those with the least VDD - VX (sample 5020 has 0.1164 V and 1.717 %). The sigma of the DC
error is the same figure as the z_offset_sigma stretch row of the amplifier
and comes mostly from the I1 source and the Y sink. A larger unit area or less
current in them is the way to close it, and the common-centroid layout removes
gradients but not random mismatch. None of these misses has a fix yet, and
each is on the pending list as a ``miss:input_cell`` row.

DC input range
--------------

A DC current i into X adds to both the M1 and the M3 current, and since
k I1 is below k I3 + Ie, a positive i always raises T. The DC input range of
P and N is -0.35 to +0.35 uA. We keep it because the amplifier's
specification and its benches use -0.35, 0 and +0.35 uA as the three DC
inputs (rows rin_p_range and rin_n_range), so the cell is judged at the same
points. In steady state the biquad's N1 carries only the biquad's DC input
current, whose range is about 70 nA at IB2 = 0.22 uA. Each X output of the transconductor
spans about IB, though, so under overload N1 takes XP1 + XP2, up to
0.66 uA at the biquad's IB1 and IB2 and up to 0.75 uA at the top of the IB
range. That is beyond the cell's DC range. The next step will report Re Zin
out to plus and minus 0.75 uA, so the overload case is known before the
biquad is built.

T rises by about 14 % from zero input to +0.35 uA at tt (0.7820 to 0.8939),
so T at zero input is sized low enough to stay below one at the top of the
range, and high enough to keep rin under 10 kohm at zero input.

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
     - \|Zin\| at 1 kHz
   * - ``re_min_ohm``
     - least real part of Zin from 10 Hz to 10 MHz
   * - ``phase_max_deg``
     - largest phase magnitude of Zin over the same band
   * - ``zin_2mhz_kohm``
     - \|Zin\| at 2 MHz
   * - ``vdd_vx_v``, ``vsd_i1_v``
     - VDD - VX, which is also the source-drain voltage of the I1 source
   * - ``loss_pct``
     - share of a 1 kHz input current that goes into the I1 source and the
       Y sink, from their output conductances and the AC voltages at X and Y
   * - ``dc_error_na``
     - I1 less the Y sink less the nominal I3 of 1 uA, the DC current that
       the M3 copies will carry to Z
   * - ``idd_ua``
     - current drawn from VDD by the cell, its bias block and IREF
   * - ``i1_ua``, ``isink_ua``, ``ie_ua``
     - currents of the I1 source, the Y sink and the Ie sink
   * - ``vd_m3_v``, ``vcn_vy_v``
     - drain voltage of M3, and VCN less the gate voltage of M3
   * - ``op_m1_gm`` ... ``op_m4_id``
     - gm, gds and drain current of M1 to M4 at the operating point, summed
       over units

study/eq6.py takes the operating-point lines and gives rin from Eq. 6 and the
effective loop gain T = gm1 gm4 / ((gds4 + gm2 + gds2) (gds1 + gm3 + gds3)),
with rin = (gds1 + gm3 + gds3) (1 - T) / (gm1 gm3). Solving the same relation
for T at rin = 10 kohm gives the bottom of the T window. Eq. 7 is the same
expression for the paper's P-terminal devices. Its tests work a case out by
hand, check a difference just past 10 % in each direction, and refuse a
missing device and garbled lines. At zero input Eq. 6 reads 6.98 to 9.51 %
above the .ac figure over the 12 corners, within the 10 % asked of it but
not by much. Eq. 6 leaves out the Ie sink and the cascodes, and their small
conductances shift T by about 1 %, which 1 / (1 - T) magnifies. The gap grows
with T, and at +0.35 uA, where T nears one, it is 21.8 % at tt and 128 % at
ss_hot_low (doc/study/input_cell_runs.csv). Eq. 6 is therefore a good guide
to T at zero input and nothing more near T = 1.

CI runs the testbench at tt, ss_cold_low, ff_hot_high, ss_hot_low (the corner
of the largest T) and fs_cold_low (the corner of the least headroom), at zero
and both ends of the input range (tests/test_input_cell.py). Each run is
judged by the same function as the study, with the sigma for the top of the
T window taken from the committed doc/study/input_cell_runs.csv. Four of the
15 cases fail and are listed as misses, the top of the T window at +0.35 uA
at ss_cold_low, ff_hot_high and ss_hot_low, and the loss at -0.35 uA at
fs_cold_low. A second simulation with 0 V sources in series with every I1 and
Y-sink unit reads the lost current directly, and it agrees with
``loss_pct`` within 10 %.

Study
-----

``make study`` netlists the schematics with xschem, patches a copy of the
cell with the feedback fault, and runs ``python -m study.input_cell`` over the
12 corners of the ZC-CDTA specification and 40 mismatch samples (seeds 5000 to
5039). The runs are:

.. list-table::
   :header-rows: 1

   * - Runs
     - Corners
     - DC input
   * - feedback cell
     - all 12
     - zero, -0.35 and +0.35 uA
   * - plain common gate, feedback fault
     - all 12
     - zero
   * - M4 widened to 2.9 and 2.95 um
     - all 12
     - zero
   * - 40 samples
     - tt
     - zero and +0.35 uA
   * - 40 samples
     - ss_hot_low
     - +0.35 uA
   * - 40 samples
     - fs_cold_low
     - zero

It writes the tables below into doc/study/, every run into
doc/study/input_cell_runs.csv, and the figures. It prints every miss and
exits with status 1 when there is one. The study starts one worker for each
core that the process may use (``os.sched_getaffinity``), at most four,
because the machine is shared. ``make study JOBS=n`` sets the count.

The tables and the figures in this document were made by ``make study JOBS=4``
on commit ca8d2bd, which took 531 s and reported 28 misses in 25 of the 196
judged runs and in both sample sets at zero input. The two corners with res
and cap set use the same transistor models as ss_hot_low and ff_cold_high and
give the same figures, because the cell has no resistor or capacitor.

.. include:: study/input_cell_misses.rst

.. include:: study/input_cell_corners.rst

.. include:: study/input_cell_currents.rst

.. include:: study/input_cell_bias.rst

Over the corners T lies between 0.7572 (ff_cold_high) and 0.8573
(ss_hot_low), rin between 5.153 and 7.722 kohm, and VDD - VX between 0.1337
and 0.2394 V. At +0.35 uA T reaches 0.9714 at ss_hot_low, where the real part
keeps 406.5 ohm, and at -0.35 uA rin roughly doubles. The current ratios hold
well (I1 / I2 stays between 2.700 and 2.742), and the spread of T comes from
g1 / g2, which goes from 1.709 at ff_cold_high to 1.904 at ss_hot_low because
M2's gm/ID falls faster with temperature in moderate inversion than M1's does
in weak inversion. The supply current stays between 2.952 and 3.051 uA.

.. include:: study/input_cell_samples.rst

.. include:: study/input_cell_spread.rst

Over the samples at tt T has a sigma of 0.01403 and rin stays at or below
9.748 kohm, 2.5 % inside its limit. The samples at ss_hot_low and +0.35 uA
reach T of 0.9426 to 0.9932, and the real part is negative in 4 of the 40.
Closing that needs a smaller spread of T over temperature or over mismatch,
because lowering T at tt would take rin over 10 kohm in the samples there.

.. include:: study/input_cell_hot.rst

The least headroom for the I1 source is at fs_cold_low, where four thermal
voltages and 30 mV ask 0.1104 V. Over the 40 samples there VDD - VX stays
between 0.1164 and 0.1565 V, with a sigma of 7.27 mV. These samples run at
zero input only, where the loss is lower than at -0.35 uA, so the loss in
samples at fs_cold_low and -0.35 uA is not known yet.

.. include:: study/input_cell_cold.rst

.. include:: study/input_cell_cg.rst

The plain common gate reads 31.71 to 38.86 kohm, about 1 / gm1. Its loss is
larger (up to 4.347 % at fs_cold_low), because the I1 source sees the higher
impedance.

.. include:: study/input_cell_zin.rst

.. figure:: study/zin_tt.png

   Input impedance at tt with and without the feedback pair.

.. figure:: study/zin_ff_cold_high.png

   At ff_cold_high, the corner of the largest rin after tt.

.. figure:: study/zin_ss_hot_low.png

   At ss_hot_low, the corner of the largest T.

Above about 100 kHz the loop gives way and \|Zin\| rises towards 1 / gm1, as
the plan expects. It then keeps rising to a peak of 102.3 to 178.4 kohm at
5.96 to 7.08 MHz on the study's grid, in both versions, because M1's gate
capacitance sits on the high-impedance W node and the gate follows the
source. The largest phase magnitude is 60.48 to 70.89 degrees, above the
60 degrees of the zin_phase stretch rows at every corner. With the 1 pF source
of the gain bench, \|Zin\| of 48.02 to 73.07 kohm at 2 MHz will cost
bandwidth, and the amplifier's bandwidth rows must be checked against it
first in the next step.

Sizing attempts
---------------

Three sizings were simulated before the schematic was drawn, with scratch
netlists of the same circuit over ten of the corners, at zero and +0.35 uA.
Those netlists are not in the repository and were not rerun, so the figures
of this section name no run of ours and show only why the sizes moved.

1. M1 W = 80 um and M2 W = 0.42 um at L = 1 um, with small units (sinks
   W = 1, L = 4, I1 units W = 2, L = 2, M3 and M4 units W = 1, L = 2). T was
   0.81 to 0.89 at zero input, but at +0.35 uA T passed one at ss_cold_low
   and ss_hot_low, and VDD - VX fell to about 0.10 V at fs_cold_low.
2. L = 2 um for M1 and M2 (M1 W = 200 um, M2 W = 1.05 um), with the units of
   the final design. T moved less over the corners, but the 400 um2 of M1's
   gate on the W node put \|Zin\| near 120 kohm at 2 MHz, which the 1 pF
   source of the gain bench would not survive.
3. L = 1 um with M1 W = 160 um and M2 W = 0.6 um first, with units half to a
   quarter the area of the final ones. The spread of T over the samples was
   too wide for rin, so the units were made two to four times larger, and
   M2 went to 0.52 um to raise T. That is the design above, whose limits are
   judged in the Limits section.

Feedback fault
--------------

M4 must be 2.95 um wide instead of 2 um for the effective T from Eq. 6 to
reach 1.05 or more at every corner. The study reads T with M4 at 2.9 and
2.95 um, and the least over the corners is 1.038 and 1.053, both at
ff_cold_high:

.. include:: study/input_cell_m4_width.rst

A width of 2.95 um cannot be drawn from the unit devices of a mirror
primitive, though, so the planted fault adds a whole second M4 unit with its
cascode, which takes the ratio from 6:1 to 6:2.
tests/cases/faults/feedback_over_unity.patch makes that change in the
schematic, and ``make study`` runs the patched cell:

.. include:: study/input_cell_fault.rst

T is 1.297 to 1.448 and the real part at 10 Hz is negative at every corner,
from -10689 to -18455 ohm, so every fault run misses ``re_zin``. The patch
becomes the faults feedback_over_unity_p and feedback_over_unity_n of the
amplifier when the amplifier is drawn.
