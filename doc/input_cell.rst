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
current that the Ie sink draws from W besides k I3. M1 and M2 are short
(L = 0.5 um), so the gate of M1 loads W lightly. The matched units on Y and
in I1 are long and large for the amplifier's DC accuracy (The ZC-CDTA,
section DC accuracy). The Y nodes they make are slow enough to damp the loop
on their own, so the cell has no damping capacitors on W.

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

The currents below are those of the study at tt and zero input (run named
under Study).

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Current at tt (uA)
     - Use
   * - I1 source
     - 15 PMOS units of W = 8, L = 4
     - 1.854
     - feeds X, gate on VBP
   * - M1
     - PMOS, W = 160 in 16 fingers, L = 0.5, own n-well on X
     - 1.854
     - common-gate input
   * - M3 and its cascode
     - 11 NMOS units of W = 0.5, L = 7 in two series parts of L = 3.5,
       cascodes W = 0.5, L = 0.5 on VCN
     - 0.9874
     - diode at Y, low-voltage cascode mirror
   * - Y sink
     - 7 NMOS units of W = 1, L = 16 in four series parts of L = 4,
       cascodes W = 2, L = 1 on VCN
     - 0.8668
     - returns part of I1, so that I3 = I1 - Y sink is 1 uA
   * - M4 and its cascode
     - 2 units as for M3 (M4_0, M4_1)
     - 0.1795
     - copy of M3 into W, k = 2/11
   * - M2
     - PMOS diode, W = 0.42, L = 0.5
     - 0.8055
     - sets W
   * - Ie sink
     - 5 units as for the Y sink
     - 0.6260
     - extra current in M2

Every matched device is drawn as separate units of one size, so that the I1
sources and Y sinks of both cells can be placed as one common-centroid group
and every unit draws its own mismatch in a Monte Carlo run. The parts of a
series unit share one gate. The drain-side part keeps the unit's name
(MSY_3), and the parts below it are MSY_3_s1 to MSY_3_s3 toward the source.
The nominal currents follow from a sink unit at 0.125 uA: I1 is 15 units
(1.875 uA), the Y sink 7 (0.875 uA) and the Ie sink 5 (0.625 uA). At tt I1
gives 1.854 uA and the Y sink takes 0.8668 uA, so M3 carries 0.9874 uA, and
the DC error is -12.61 nA.

The bias block (blocks/zc_cdta/input_bias.sch, ports VDD VSS IREF VBP VCN
VCP) takes the 0.5 uA of IREF into an NMOS diode of four sink units, which
is VBN for every sink. One sink unit pulls 0.125 uA from a PMOS diode of the
I1 unit (W = 8, L = 4), which is VBP, so I1 copies it unit for unit. One more such
PMOS unit feeds MCT (W = 0.5, L = 4) stacked on MCB (W = 0.5, L = 32 in eight
series parts of L = 4), which gives VCN. VCP, for the fold cascodes of the
amplifier, comes from one sink unit pulling from MPT (W = 0.5, L = 2) over
MPB (W = 0.5, L = 8 in two series parts). With the bias block and one cell
the testbench draws 3.535 uA from VDD at tt.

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
the study's four sample sets, 0.02018 in the run named under Study
(fs_cold_low at zero input), which puts the top at 0.9193. Without samples
the top cannot be judged, and the study lists that as a miss. The plain
common gate, the overload runs at -0.75 and +0.75 uA and the runs with more
M4 units are not judged. The rin and re_zin rows of the amplifier are signed
off by ``signoff run signoff/zc_cdta.toml``, so CI no longer judges the
cell's limits over corners.

The results of that run are:

.. list-table::
   :header-rows: 1

   * - Limit
     - Result
   * - ``rin``
     - met at every corner (at most 7.994 kohm, ff_cold_high) and in every
       sample (at most 9.269 kohm, sample 5016 at tt)
   * - ``t_window_bottom``
     - met at every corner (closest at tt, 0.7112 against 0.6674), missed in
       sample 5016 at tt (0.6745 against 0.6804) and at fs_cold_low (0.6496
       against 0.6506)
   * - ``t_window_top``
     - met, at most 0.8798 against 0.9193 at the corners (ss_hot_low at
       +0.35 uA) and 0.9135 against 1 in the samples (sample 5003 at
       ss_hot_low and +0.35 uA)
   * - ``re_zin``
     - met in every judged run, at least 1500 ohm (sample 5003 at ss_hot_low
       and +0.35 uA)
   * - ``headroom``
     - met at every corner (at least 0.1307 V, fs_cold_low at +0.35 uA),
       missed in 2 of the 40 samples at fs_cold_low (0.1057 V in sample 5022
       and 0.1078 V in sample 5025, against 0.1104 V)
   * - ``loss``
     - met, at most 0.7046 % (sample 5022 at fs_cold_low)
   * - ``eq6``
     - missed in 63 runs at zero input: at 8 of the 12 corners (9.723 to
       13.53 % over all 12), in 15 of the 40 samples at tt (up to 11.51 %)
       and in all 40 at fs_cold_low (up to 14.08 %, sample 5014)
   * - ``dc_error_sigma``
     - missed, 44.75 nA at tt and 53.48 nA at fs_cold_low

So the cell misses ``eq6`` and ``dc_error_sigma``, and ``t_window_bottom``
and ``headroom`` in a few samples. Each stands on the sign-off pending list
as a ``miss:input_cell`` row. The larger units have brought the sigma of T
over the samples at tt down to 0.01660, so rin now stays under 10 kohm in
every sample and the top of the T window is met.

The misses of ``t_window_bottom`` and ``eq6`` have one cause. Eq. 6 reads T
too low on this cell, so the bottom of the T window, which is worked out with
Eq. 6, is missed in sample 5016, where the .ac rin is 9.269 kohm at tt and
9.013 kohm at fs_cold_low. At the corners the rin from Eq. 6 stays under
10 kohm (at most 8.772 kohm, ff_cold_high), so the bottom is met there.
Eq. 6 counts the gds of M3 as a load at Y, while the cascode above M3 hides
most of it, and it leaves out the Ie sink (DR22 in "Design review findings").
M3 runs with 191 to 288 mV at its drain (the M3 drain column). Note that the
bench reads gm, gds and ID of M3 and M4 at the drain-side part of each unit
only, so the gm/ID of M3 in the operating-point table is that of the upper
part and not of the series pair. The section Small-signal model below
gives the cell's own model and a closed form that put these parts in.

The DC error is carried to Z by the M3 copies, so it adds to the amplifier's
Z offset, which "The ZC-CDTA" (section DC accuracy) splits by group. We have
not split the cell's own sigma by device.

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
ss_hot_low_rc_high, where rin falls to 0.09389 kohm and the least real part
to -93.56 ohm. So under full overload the loop reaches unity at the slow hot
corner. At sf_hot_high and fs_hot_high the least real part at +0.75 uA is
638.3 and 621.6 ohm. At -0.75 uA rin rises to 20.93 to 23.98 kohm. Note that
Eq. 6 gives T = 0.9581 at ss_hot_low and +0.75 uA, where the real part is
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
     - least real part of Zin from 10 Hz to 10 MHz (the .ac grid runs on to
       100 MHz, 40 points a decade, so that it holds the \|Zin\| peak)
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
       over units (11 for M3, 2 for M4, drain-side parts only)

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
be the plain common-gate rin times 1 - T within 15 %. At tt the study gives
29.50 kohm for the plain common gate, T = 0.7112 and 7.910 kohm for the
cell.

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
count. The sample tables name a sample by its seed and the misses table by
its index, so seed 5016 is mc16 there.

The tables and figures in this document were made by ``make study JOBS=6``
on commit 5cbdead. It reported 69 misses, in 64 of the 196 judged runs and
in both sample sets at zero input, and no miss of the small-signal model.
The tables of the sections before "Small-signal model" came out the same as
in the previous run (``make study JOBS=2`` on commit 06b9b22); the table
above the band changed, because the .ac grid now runs to 100 MHz. The two corners with res and cap set give
the same figures as ss_hot_low and ff_cold_high, because the cell has no
resistor or MIM capacitor.

.. include:: study/input_cell_misses.rst

.. include:: study/input_cell_corners.rst

.. include:: study/input_cell_currents.rst

.. include:: study/input_cell_bias.rst

Over the corners T from Eq. 6 lies between 0.6725 (ff_cold_high) and 0.7965
(ss_hot_low), rin between 5.533 and 7.994 kohm, and VDD - VX between 0.1327
and 0.2822 V. The spread of T comes from g1 / g2, which goes from 1.677 at
ff_cold_high to 1.977 at ss_hot_low. The supply current stays between 3.492
and 3.557 uA.

.. include:: study/input_cell_samples.rst

.. include:: study/input_cell_spread.rst

.. include:: study/input_cell_hot.rst

.. include:: study/input_cell_cold.rst

At fs_cold_low, the corner of the least headroom, four thermal voltages and
30 mV ask 0.1104 V. Over the 40 samples VDD - VX is 0.1057 to 0.1542 V, with
a mean of 0.1302 V and a sigma of 11.62 mV, and samples 5022 and 5025 fall
short. Most of that spread is the threshold mismatch of M2 itself, whose
sigma is 12.8 mV by the kit's model for W = 0.42, L = 0.5 um.

.. include:: study/input_cell_cg.rst

The plain common gate reads 26.15 to 30.33 kohm, about 1 / gm1, and loses up
to 1.273 % (fs_cold_low) because the I1 source sees the higher impedance.

Small-signal model
------------------

study/zin_model.py builds the cell's own small-signal model from the
bench's netlist and the operating point of every device, and study/nodal.py
solves it by nodal analysis. Nothing is fitted. After the op of each run the
bench prints, for every MOS device of the bench (the cell and its bias
block, or the whole amplifier), gm, gds, gmbs, the junction conductances gbd
and gbs, the 16 entries of the BSIM4 charge matrix (cgg to cbb), the overlap
capacitances, the junction capacitances capbd and capbs, nrd and nrs, and
the sheet resistance rsh of its model card (``showmod``). Each device is
stamped as its intrinsic part between inner drain and source nodes, with the
drain and source resistances rsh nrd and rsh nrs out to its nets. Voltage
sources are AC shorts and current sources are open. sympy writes the nodal
matrix Y(s) = G + s C of any network of these elements; for the full bench
it is solved at each point of the .ac run's own grid with numpy, after each
device's inner nodes have been folded into it, and for the reduced model
below sympy solves it exactly. The nodal matrix is written with sympy
directly rather than through lcapy's modified nodal analysis: each device's
charge matrix gives transcapacitances between four nodes, one controlled
element an entry, and the study solves every run at each point of its grid,
which the matrix from sympy with numpy does without a netlist in between.
lcapy was not tried. The body resistance network of the kit's
models (50 ohm) is left out, which shows only above 1 GHz.

The drain and source resistances matter. The kit's PMOS card sets rsh to
361 nf / W + 1489 ohm, 2349 ohm at W = 0.42 um, and our netlists give nrd =
nrs = 0.29 / W, so M2 has 1.62 kohm on each side. That lowers the
conductance of the M2 diode below gm2 + gds2 as ngspice reports them, by the
factor that g2 below gives, and through 1 / (1 - T) it moves rin by several
%: the model without any drain or source resistance reads 8.267 kohm at
tt, 4.514 % above the .ac figure of 7.910 kohm, and 4.401 to 6.533 % above
it over the corners at zero input (the column "model without rd, rs"
below).

The reduced model keeps one lumped device for each part of each matched
group (the units of a part summed), and only the resistances of M2. sympy
solves each group alone into its figure at the hand model's nodes: g3, the
conductance into Y of M3 with its cascode; gm4e and g4o, the current that
the M4 copy with its cascode draws from W per volt on Y and on W; gsy and
ge, the output conductances of the cascoded Y sink and of the Ie sink; and
g2 = (gm2 + gds2) / (1 + (gm2 + gds2 + gmbs2) rs2 + gds2 rd2) for the M2
diode. With gX the I1 source's gds, gY = g3 + gsy and gW = g2 + ge + g4o,
sympy's solution of the three nodes X, W and Y is the closed form

    rin = (gY + gds1) (1 - T) / (gY (gm1 + gds1) + gX (gY + gds1) (1 - T)),
    T = gm1 gm4e / (gW (gY + gds1)),

which is Eq. 6 with the I1 source, the Y sink, the Ie sink, the cascodes
and the resistances of M2 put in. The plain common gate is the same form
with gm4e = g4o = 0. tests/test_nodal.py checks that sympy's solution of the
three nodes equals this form, and that the form over the groups' own
solutions equals sympy's exact solution of the whole reduced network (every
lumped part at once) at rational values, for the cell's part counts and for
single parts. The form gives T = 0.7326 at tt where Eq. 6 gives 0.7112;
over the corners it gives 0.6959 to 0.8180 against 0.6725 to 0.7965.

The study runs the model beside every .ac run it makes: the feedback cell at
every corner at zero, -0.35 and +0.35 uA and in overload, the plain common
gate, the feedback fault and the M4 count runs, the 160 mismatch runs of the
cell, and the P and N cells in the amplifier (both inputs of the bench of
benches/zin.sp, each at zero, -0.35 and +0.35 uA) at every corner and in 40
samples at tt (seeds 5000 to 5039, drawn on the whole amplifier). For the P
cell the paper's Eq. 7 stands beside it and for the N cell Eq. 6; with our
names both are the same expression of M1 to M4. Each run is judged: rin at
1 kHz within 10 % of the .ac figure (the aim is 3 %), the least real part
from 10 Hz to 10 MHz of the same sign, and the frequency of the \|Zin\|
peak within 10 %, both read alike on the run's grid (a parabola through the
three points around the largest \|Zin\| in log f and log \|Zin\|; a peak
at an end of the grid is a miss, not compared). ``make study JOBS=6`` on
commit 5cbdead printed:

    input cell model: largest rin error 0.0233 % in 568 runs (ss_hot_low_plus750n)

with no run outside any of the three limits, so no model run is listed as a
miss. The closed form is within 0.40 % of the .ac rin in every judged run
(mc07 at ss_hot_low and +0.35 uA) and within 0.02 % for the plain common
gate. Near T = 1 its error grows as 1 / (1 - T): it reads 204 % off at
ss_hot_low and +0.75 uA, where the .ac rin is 94 ohm, and 924 % off for Eq.
6 there. Eq. 6 reads 9.723 to 13.53 % above the .ac rin at zero input over
the corners and up to 35.81 % at +0.35 uA (ss_hot_low), and Eq. 7 up to
22.59 % in the P cell's samples.

.. include:: study/input_cell_model.rst

.. include:: study/input_cell_model_spread.rst

.. include:: study/input_cell_model_range.rst

.. include:: study/input_cell_model_amp.rst

Eq. 6 reads high for three reasons that the closed form names. It takes gm
and gds of M3 and M4 from the drain-side part of each series unit, it counts
the bare gds of M3 as a load at Y where the cascode hides most of it, and it
has neither the M2 resistances, the I1 source nor the Ie sink. The bottom of
the T window and the ``eq6`` limit above are still worked out with Eq. 6, as
the cell's limits ask.

Above the band
--------------

.. include:: study/input_cell_zin.rst

.. figure:: study/zin_tt.png

   Input impedance at tt with and without the feedback pair.

.. figure:: study/zin_ff_cold_high.png

   At ff_cold_high, the corner of the largest rin.

.. figure:: study/zin_ss_hot_low.png

   At ss_hot_low, the corner of the largest T.

Above a few hundred kilohertz the loop gives way and \|Zin\| rises. At
2 MHz it is 17.34 to 24.84 kohm. Since the grid reaches 100 MHz the peak is
inside it at every corner: 77.97 to 113.0 kohm at 10.59 to 11.89 MHz, against
67.39 to 103.8 kohm at 11.22 to 13.34 MHz for the plain common gate (grid
points, 40 a decade; the figures draw the small-signal model's curves dashed
beside the .ac curves). The
largest phase magnitude is 53.97 to 64.47 degrees, above the 60 degrees of
the zin_phase stretch rows at ss_hot_low, ff_hot_high, sf_hot_high and
fs_hot_high. Those rows are judged on the amplifier ("The ZC-CDTA", section
Sign-off).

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

With four units T is 1.185 to 1.391 and the real part at 10 Hz is negative at
every corner, from -6176 to -13293 ohm, so every fault run misses
``re_zin``. Three units would not make a usable fault, because T stays
under one at every corner (0.8038 to 0.9471).

Layout
------

The cell's layout is built by ``make layout`` (blocks/zc_cdta/layout.py)
from the schematic netlist, so a patch of the schematic changes the layout
too. Each matched group is one primitive, and the groups are stacked in one
column, each in its own guard ring, 2 um apart. Every net has one vertical
met2 track left of the groups, and the seven ports are labelled on those
tracks in the top cell. ``make layout`` printed these boxes on commit e9fa67b:

.. list-table:: Groups of the input cell, top to bottom
   :header-rows: 1

   * - group
     - generator
     - units
     - box (um)
     - area (um2)
   * - MI1
     - device (PMOS)
     - 15 fingers of W = 8, L = 4 um
     - 75.41 x 11.77
     - 887.2
   * - M2
     - device (PMOS)
     - W = 0.42, L = 0.5 um
     - 4.85 x 4.19
     - 20.3
   * - M1
     - device (PMOS, own n-well tied to X)
     - 16 fingers of W = 10, L = 0.5 um
     - 16.70 x 13.77
     - 229.9
   * - MSYC
     - device (NMOS)
     - 7 fingers of W = 2, L = 1 um
     - 13.98 x 5.66
     - 79.1
   * - M3C:M4C
     - copies
     - 11 and 2 of W = 0.5, L = 0.5 um
     - 18.50 x 5.40
     - 99.8
   * - M3:M4
     - mirror, ABBA, 2 series parts
     - 11:2 of W = 0.5, L = 3.5 um a part
     - 108.49 x 4.92
     - 533.2
   * - MSY:MIE
     - mirror, AAB/BAA/ABB/BAA, 4 series parts
     - 7:5 of W = 1, L = 4 um a part
     - 63.75 x 16.59
     - 1057.6
   * - input_cell
     -
     -
     - 116.65 x 74.27
     - 8663.6

The groups hold about 815 um2 of gate and take 2907 um2 with their rings, a
third of the cell. The rest is the gaps of the single column, set wide by the
108 um M3:M4 row, and the track column. The amplifier has two input cells, so
this cell alone is more than three times the 2500 um2 area stretch row. The
layout of the whole amplifier (release 3, step 3) must share rings between
neighbouring groups and place them in two dimensions.

``signoff run signoff/zc_cdta.toml`` on commit c1ad1dd judged the cell: no
DRC error in the kit's KLayout deck or in Magic's rules, LVS with 111
devices and 7 ports matching, and 490.6 fF of extracted capacitance. The
capacitors of the netlist from ``signoff extract`` add up to the same
490.64 fF.

With the extracted cell
~~~~~~~~~~~~~~~~~~~~~~~

``make study-extracted`` runs the cell's own testbench on the extracted
netlist at the corners of ``make study``, beside the schematic, with the
schematic's bias. It then puts the extracted netlists of the cell, the bias
and the transconductor (laid out by the same script) in their places in the
amplifier and runs every sign-off bench at the 12 corners, on the schematic and on the extracted
cells, because the bandwidth needs the 1 pF source and the copies on Y that
only the amplifier has. The rest of the amplifier stays at schematic level,
and no mismatch samples are run. The cell's testbench reads its figures from
the AC run alone, because its operating-point probes name schematic devices.

.. include:: study/input_cell_extracted.rst

In the cell's testbench the extracted cell reads 0.18 to 0.19 kohm more rin
and about 190 ohm more least real part at every corner, inside both limits.
In the amplifier every binding row holds as it did on the schematic, with the
bandwidth counted against the 1 pF source's current; row bw_p misses as
Iz / Ip on both (The ZC-CDTA, section Sign-off). The bandwidth is the row
that moves: at ss_hot_low it falls from 2.733 to 2.214 MHz on P and from
2.949 to 2.357 MHz on N, under the 2.6 MHz kept before extraction for the wiring, with the
fold and the outputs still to be laid out. The extra capacitance
on W (73 fF on the 250 fF of the schematic) also damps the loop, so the
peaking falls by about 0.8 dB and the least real part of Zin rises by 8 %.

As a hand check we add the extracted capacitance of X, W and Y to the sum of
the node time constants C / gm of the amplifier study's pole table at
ss_hot_low (``make study-amp``). The sum grows by 9.4 to 10.3 % over the
three DC inputs, so the bandwidth should fall by about a tenth. The
simulation loses about twice that. The loop's peaking, which stretches the
bandwidth, falls at the same time, and we take it to be the rest, but the two
have not been run apart. Coupling capacitors are counted on both of their
nets in that sum.

The first layout of the bias drew MPR:MPC with the pattern ABAB, which
splits each 8 um finger into four gates of 2 um. LVS matched it, because the
parallel gates merge back into W = 8 um, but the narrow gates model
differently. An operating point of the bias alone at tt (a short deck that
is not kept) moved VBP from 0.7952 to 0.8363 V. With that bias in the
amplifier (``make study-extracted JOBS=4`` on commit 31529f9 with the first
placement table, a run that stopped at its missing bandwidth figures) the
supply current at sf_hot_high fell from 11.36 to 7.035 uA and rin_p at tt
read 37.16 kohm. The layout script now
refuses any group whose gates differ from the schematic's W per finger and L
per part, and MPR:MPC is drawn as A/B, one whole gate a row.

Earlier sizings
---------------

The first cell had M3 and M4 units of 16 um2 of gate. In its study
(``make study`` on commit ca8d2bd) the sigma of T over the samples at tt was
0.01403, and \|Zin\| peaked at 102.3 to 178.4 kohm at 6 to 7 MHz.

Release 2 resized the cell for bandwidth. M1 and M2 took their present
sizes, I1 used units of W = 4, L = 2 um, M3 and M4 single units of W = 0.5,
L = 2 um, every sink single devices of W = 1, L = 16 um, and the VCN and VCP
stacks had lower devices of L = 16 and 4 um. Four NMOS damping capacitors
(MCW_0 to MCW_3, W = L = 4 um) put 64 um2 of gate on W and held the \|Zin\|
peak to 37.20 to 47.09 kohm at 7.5 to 10 MHz. Its study (``make study
JOBS=4`` on commit e288f9a) gave a sigma of T at tt of 0.03940 and a DC
error sigma of 62.54 nA at tt and 75.69 nA at fs_cold_low, and it missed
``rin`` in 5 samples at tt and 5 at fs_cold_low, and the top of the T
window at four hot corners at +0.35 uA.
