The input cell
==============

Each input of the ZC-CDTA (P and N) is one input cell. It follows Eq. 6 of
"Design of positive feedback driven current-mode amplifiers Z-Copy CDBA and
CDTA, and filter applications" (Section 3), with our own device names, and it
is drawn in blocks/zc_cdta/input_cell.sch. The input X is the source of the
PMOS common-gate device M1, which the I1 source feeds from VDD. M1's drain
goes to the cascoded NMOS diode M3 at Y. M4 copies the M3 current into the
PMOS diode M2 at W, and W drives the gate of M1. A current into X raises the
M1 and M3 currents, M4 pulls W down, and W takes the gate of M1 with it, so X
moves less than it would with a fixed gate. That is the positive feedback,
and its loop gain T sets the input resistance, close to (1 - T) / gm1.

We want rin under 10 kohm, so T must be high, and the real part of the input
impedance must stay positive, so T must stay below one. T is set mostly by
current ratios:

    T = gm1 gm4 / (gm2 gm3), about (g1 / g2) k I1 / (k I3 + Ie)

with g = gm/ID, k the M4 to M3 ratio (2/11), I3 the M3 current and Ie the
current that the Ie sink draws from W besides k I3. The cell was resized
bandwidth first: M1 and M2 now have L = 0.5 um, so that the gate of M1 loads
W far less than before, and four damping capacitors hold down the peak of
\|Zin\| above the band.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - VDD, VSS
     - supply
   * - X
     - current input (P or N of the amplifier), about 0.22 V below VDD at tt
   * - Y
     - gate of M3, for the copies that carry the signal to Z
   * - VBP, VBN, VCN
     - bias lines from the bias block (VBN is its IREF node)

The currents below are those of the study at tt and zero input
(input_cell_currents.rst, run named under Study).

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Current at tt (uA)
     - Use
   * - I1 source
     - 15 PMOS units of W = 4, L = 2
     - 1.836
     - feeds X, gate on VBP
   * - M1
     - PMOS, W = 160 in 16 fingers, L = 0.5, own n-well on X
     - 1.836
     - common-gate input
   * - M3 and its cascode
     - 11 NMOS units of W = 0.5, L = 2, cascodes W = 0.5, L = 0.5 on VCN
     - 0.9858
     - diode at Y, low-voltage cascode mirror
   * - Y sink
     - 7 NMOS units of W = 1, L = 16, cascodes W = 2, L = 1 on VCN
     - 0.8507
     - returns part of I1, so that I3 = I1 - Y sink is 1 uA
   * - M4 and its cascode
     - 2 units as for M3 (M4_0, M4_1)
     - 0.1793
     - copy of M3 into W, k = 2/11
   * - M2
     - PMOS diode, W = 0.42, L = 0.5
     - 0.8068
     - sets W
   * - Ie sink
     - 5 NMOS units of W = 1, L = 16
     - 0.6274
     - extra current in M2
   * - damping capacitors MCW_0 to MCW_3
     - 4 NMOS, W = 4, L = 4, gate on W, the rest on VSS
     - 0
     - slow the W pole

Every matched device is drawn as separate units of one size, so that the I1
sources and Y sinks of both cells can be placed as one common-centroid group
and every unit draws its own mismatch in a Monte Carlo run. The nominal
currents follow from a sink unit at 0.125 uA: I1 is 15 units (1.875 uA), the
Y sink 7 (0.875 uA) and the Ie sink 5 (0.625 uA). At tt the Y sink runs
3 % low and I1 2 % low, so M3 carries 0.9858 uA, 14 nA under its nominal
1 uA.

The damping capacitors put 64 um2 of NMOS gate on W. They slow the W pole,
so that the resonance of Zin with the 1 pF source of the gain bench is
damped. The section Above the band gives the \|Zin\| peak that is left.

The bias block (blocks/zc_cdta/input_bias.sch, ports VDD VSS IREF VBP VCN
VCP) takes the 0.5 uA of IREF into an NMOS diode of four sink units, which
is VBN for every sink. One sink unit pulls 0.125 uA from a PMOS diode unit
of W = 4, L = 2, which is VBP. One more PMOS unit feeds MCT (W = 0.5, L = 4)
stacked on MCB (W = 0.5, L = 16), which gives VCN. VCP, for the fold cascodes
of the amplifier, comes from one sink unit pulling from MPT (W = 0.5, L = 2)
over MPB (W = 0.5, L = 4). With the bias block and one cell the testbench
draws 3.520 uA from VDD at tt.

The plain common-gate version (blocks/zc_cdta/input_cell_cg.sch) has six Ie
units and no M4, so W is a fixed bias and rin is about 1 / gm1.

Limits
------

The cell's limits come from the table of the input cell in "HIBLIP
architecture" (section Input cell) and from the re_zin rows of the
amplifier's specification. The study judges every run with ``judge`` in
study/input_cell.py, and its names appear in the misses table.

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
     - every judged run
   * - ``re_zin``
     - least Re Zin from 10 Hz to 10 MHz above 0 ohm
     - every judged run
   * - ``headroom``
     - VDD - VX at least 4 kT/q + 30 mV at the corner's temperature
     - every judged run
   * - ``loss``
     - signal lost into the I1 source and the Y sink under 1 %
     - every judged run
   * - ``eq6``
     - rin from Eq. 6 within 10 % of the .ac figure
     - runs at zero input
   * - ``dc_error_sigma``
     - sigma of the DC error over a sample set at most 10 nA
     - each sample set at zero input

A judged run is one ngspice run of the feedback cell, at a corner or in a
mismatch sample, at zero or at either end of the -0.35 to +0.35 uA input
range. The sigma in the top of the T window is the largest sigma of T over
the study's four sample sets, 0.04505 in the committed run (fs_cold_low at
zero input), which puts the top at 0.8198. Without samples the top cannot be
judged, and the study lists that as a miss. The plain common gate, the
overload runs at -0.75 and +0.75 uA and the runs with more M4 units are not
judged. The rin and re_zin rows of the amplifier are signed off by
``signoff run signoff/zc_cdta.toml``, so CI no longer judges the cell's
limits over corners.

The results of the committed run are:

.. list-table::
   :header-rows: 1

   * - Limit
     - Result
   * - ``rin``
     - met at every corner (at most 8.259 kohm, ff_cold_high), missed in 5 of
       the 40 samples at tt (up to 11.32 kohm) and in 5 of the 40 at
       fs_cold_low (up to 11.43 kohm, sample 5005)
   * - ``t_window_bottom``
     - met at every corner (closest at tt, 0.6957 against 0.6730), missed in
       16 samples at tt and 14 at fs_cold_low, worst 0.5520 against 0.6466
       (sample 5022 at fs_cold_low)
   * - ``t_window_top``
     - missed at +0.35 uA at ss_hot_low, ss_hot_low_rc_high, sf_hot_high and
       fs_hot_high, worst 0.8595 against 0.8198 (ss_hot_low), and met in the
       samples at ss_hot_low and +0.35 uA, at most 0.9272 against 1
       (sample 5009)
   * - ``re_zin``
     - met in every judged run, at least 367.2 ohm (sample 5009 at ss_hot_low
       and +0.35 uA)
   * - ``headroom``
     - met, at least 0.1181 V against 0.1104 V (sample 5022 at fs_cold_low)
   * - ``loss``
     - met, at most 0.7944 % (sample 5022 at fs_cold_low)
   * - ``eq6``
     - missed in every run at zero input, 13.43 to 23.37 % over the corners
       and up to 32.57 % in the samples (sample 5009 at fs_cold_low)
   * - ``dc_error_sigma``
     - missed, 62.54 nA at tt and 75.69 nA at fs_cold_low

So the cell misses ``rin`` and ``t_window_bottom`` in samples,
``t_window_top`` at the hot corners, ``eq6`` and ``dc_error_sigma``, and each
stands on the pending list as a ``miss:input_cell`` row. The miss of
``t_window_top`` is new. The larger sigma of T at fs_cold_low has brought the
top of the window down from 0.8480 (make study on commit ce53edb) to 0.8198,
and T at +0.35 uA has risen on the hot corners.

The misses of ``t_window_bottom`` and ``eq6`` have one cause. Eq. 6 reads T
too low on this cell, so the bottom of the T window, which is worked out with
Eq. 6, is missed in 20 samples where the .ac rin is inside 10 kohm (down to
8.783 kohm, sample 5036 at tt). At the corners the rin from Eq. 6 stays under
10 kohm (at most 9.369 kohm, ff_cold_high), so the bottom is met there. Eq. 6
counts the gds of M3 as a load at Y, while the cascode above M3 hides most of
it. M3 runs with only 121 to 200 mV across it (the M3 drain column). The
ratio of gds to gm of M3 at tt and the hand calculation of Eq. 6 without
gds3 were made on the earlier cell and have not been rerun for this one.

The rin misses in the samples are real. The sigma of T over the samples at
tt is 0.03940, more than twice the 0.01403 of the earlier cell (make study
on commit ca8d2bd), whose M3 and M4 units had 16 um2 of gate against 1 um2
now. The sigma of the DC error has also more than doubled (27.97 nA at tt
before), and the I1 units have gone from 16 to 8 um2. We have not split
either sigma by device yet.

DC input range
--------------

A DC current i into X adds to both the M1 and the M3 current, and since
k I1 is below k I3 + Ie, a positive i raises T. The judged range is -0.35 to
+0.35 uA because the amplifier's specification and its benches use -0.35, 0
and +0.35 uA as the DC inputs of P and N. Under overload the biquad's N1 can
take up to 0.75 uA, so the study also runs every corner at -0.75 and
+0.75 uA and reports rin and the least real part without judging them:

.. include:: study/input_cell_range.rst

At +0.75 uA the real part stays positive at every corner but ss_hot_low and
ss_hot_low_rc_high, where rin falls to 0.1149 kohm and the least real part
to -114.1 ohm. So under full overload the loop reaches unity at the slow hot
corner. At sf_hot_high and fs_hot_high the least real part at +0.75 uA is
617.9 and 589.4 ohm. At -0.75 uA rin rises to 21.32 to 25.26 kohm. Note that
Eq. 6 gives T = 0.9330 at ss_hot_low and +0.75 uA, where the real part is
already negative, which shows again how low Eq. 6 reads near T = 1. No sample
was run out at +0.75 uA, so the overload case in mismatch is not known.

Testbench and Eq. 6
-------------------

benches/input_cell.sp (written by ``make bench``) holds the bias block, one
cell and an AC current source of 1 A at X with a DC part ``idc``, so v(x)
reads as Zin. It prints:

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
       over units (11 for M3, 2 for M4)

study/eq6.py takes the operating-point lines and gives rin from Eq. 6 and
the effective loop gain T = gm1 gm4 / ((gds4 + gm2 + gds2) (gds1 + gm3 +
gds3)), with rin = (gds1 + gm3 + gds3) (1 - T) / (gm1 gm3). Solving the same
relation for T at rin = 10 kohm gives the bottom of the T window. Eq. 7 is
the same expression for the paper's P-terminal devices.

CI runs the testbench at tt, ss_cold_low and ff_hot_high at zero and both
ends of the input range, and the plain common gate at tt
(tests/test_input_cell.py). Those runs check the measuring lines, not the
limits: T rises with the input current, the DC error equals the M3 current
less 1 uA by KCL at Y, and a second simulation with 0 V sources in series
with every I1 and Y-sink unit reads the lost current within 10 % of
``loss_pct``. Stand-in networks worked out by hand check the least real
part, the largest phase, rin and \|Zin\| at 2 MHz. One case expects rin to
be the plain common-gate rin times 1 - T within 15 %, and it passes on this
cell (9.001 kohm from Eq. 6's T against the 8.067 kohm of the .ac run at tt).

Study
-----

``make study`` netlists the schematics with xschem, patches a copy of the
blocks with the P-side feedback fault, and runs ``python -m study.input_cell``
over the 12 corners of the ZC-CDTA specification and 40 mismatch samples
(seeds 5000 to 5039). The runs are:

.. list-table::
   :header-rows: 1

   * - Runs
     - Corners
     - DC input
   * - feedback cell
     - all 12
     - zero, -0.35 and +0.35 uA (judged), -0.75 and +0.75 uA (not judged)
   * - plain common gate, feedback fault, M4 at 3 units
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
exits with status 1 when there is one. It starts one worker for each core
that the process may use, at most four, and ``make study JOBS=n`` sets the
count.

The tables and figures in this document were made by ``make study JOBS=4``
on commit e288f9a (2026-12-24). It reported 138 misses, in 96 of the 196
judged runs and in both sample sets at zero input. Its wall time was not
recorded. The two corners with res and cap set give the same figures as
ss_hot_low and ff_cold_high, because the cell has no resistor or MIM
capacitor.

.. include:: study/input_cell_misses.rst

.. include:: study/input_cell_corners.rst

.. include:: study/input_cell_currents.rst

.. include:: study/input_cell_bias.rst

Over the corners T from Eq. 6 lies between 0.6565 (ff_cold_high) and 0.7796
(ss_hot_low), rin between 5.607 and 8.259 kohm, and VDD - VX between 0.1335
and 0.2835 V. The spread of T comes from g1 / g2, which goes from 1.679 at
ff_cold_high to 1.979 at ss_hot_low. The supply current stays between 3.447
and 3.561 uA.

.. include:: study/input_cell_samples.rst

.. include:: study/input_cell_spread.rst

.. include:: study/input_cell_hot.rst

.. include:: study/input_cell_cold.rst

At fs_cold_low, the corner of the least headroom, four thermal voltages and
30 mV ask 0.1104 V, and VDD - VX stays between 0.1181 and 0.1629 V over the
40 samples.

.. include:: study/input_cell_cg.rst

The plain common gate reads 26.32 to 30.35 kohm, about 1 / gm1, and loses up
to 1.459 % (fs_cold_low) because the I1 source sees the higher impedance.

Above the band
--------------

.. include:: study/input_cell_zin.rst

.. figure:: study/zin_tt.png

   Input impedance at tt with and without the feedback pair.

.. figure:: study/zin_ff_cold_high.png

   At ff_cold_high, the corner of the largest rin.

.. figure:: study/zin_ss_hot_low.png

   At ss_hot_low, the corner of the largest T.

Above about 100 kHz the loop gives way and \|Zin\| rises towards 1 / gm1.
The peak is now 37.20 to 47.09 kohm at 7.5 to 10 MHz, against 102.3 to
178.4 kohm at 6 to 7 MHz before the resize (make study on commit ca8d2bd),
and \|Zin\| at 2 MHz is 22.03 to 32.23 kohm. The largest phase magnitude is
38.77 to 51.36 degrees, under the 60 degrees of the zin_phase stretch rows at
every corner. Note that the peak lies at the 10 MHz end of the grid at
sf_cold_low, so there the table gives a lower bound and not the peak.

Feedback fault
--------------

The planted faults feedback_over_unity_p and feedback_over_unity_n
(tests/cases/faults/) add blocks/zc_cdta/input_cell_fb.sch, the cell with M4
doubled to four units, and point the P or N cell of the amplifier at it.
``make study`` netlists input_cell_fb.sch from a copy patched with the P-side
patch and runs it at every corner. The fault must take T from Eq. 6 to 1.05
or more at every corner, and the study fails if it does not:

.. include:: study/input_cell_m4_units.rst

.. include:: study/input_cell_fault.rst

With four units T is 1.155 to 1.357 and the real part at 10 Hz is negative at
every corner, from -5905 to -13238 ohm, so every fault run misses
``re_zin``. Three units would not make a fault that is always caught,
because T stays under one at six of the 12 corners.
