The ZC-CDTA
===========

The ZC-CDTA (Z-copy current differencing transconductance amplifier) takes
two input currents at P and N and gives their difference Iz = Ip - In out of
Z, with a copy of it out of ZC. A transconductor then turns the voltage that
Iz builds on a load at Z into the currents XP and XN. This release draws the
current differencing part, that is both input cells, the Z and ZC outputs and
the bias generator, in blocks/zc_cdta/zc_cdta.sch. The transconductor comes
next, so XP, XN, IB and VCM reach nothing inside the block yet.

Each input is one positive-feedback input cell (doc/input_cell.rst). A current
into P raises the current of M3 in the P cell, and a current into N raises the
current of M3 in the N cell. The N cell's M3 current is copied by NMOS devices
that sink from Z and ZC. The P cell's M3 current is copied once into a PMOS
diode, the fold, whose PMOS copies source into Z and ZC. The bias currents of
the two paths cancel at Z, and what is left is Ip - In, out of Z.

Every mirror is a low-voltage cascode mirror. M3, M4 and every NMOS copy of
M3 share one drain voltage of 0.12 to 0.2 V set by VCN (the M3 drain column
of the input-cell study, ``make study JOBS=4`` on commit b492c3b), so the
copies match M3 at every corner without the 0.55 V mismatch of drain voltages (DR11) that an uncascoded
copy feeding the fold would see. The fold diode and its copies are cascoded
from VCP in the same way. All biases come from the 0.5 uA at IREF through
mirrors, so the supply current follows IREF and hardly moves with process.

The schematics are written by blocks/zc_cdta/draw.py from its tables of unit
devices (``python blocks/zc_cdta/draw.py``), and ``make schematics`` netlists
them with xschem. Every matched device is a row of separate units of one size,
so every unit draws its own mismatch in a Monte Carlo run and a planted fault
is one more unit.

Sizing for bandwidth
--------------------

The first sizing of the input cell was drawn for T and matching alone, and
with the 1 pF source and two output copies on Y it reached only 1.74 to
1.97 MHz over the corners. We therefore sized this amplifier from its loads.
Three nodes set the bandwidth of a path: X with the 1 pF source, W inside the
feedback loop, and Y, which carries M3, M4 and every copy of M3. The P path
adds the fold node F, which carries the fold diode and its two copies.

On Y the units of M3, M4 and the copies are small (W = 0.5, L = 2 um), so
that the 11 units of M3, 2 of M4 and two copies of 11 units stay a small load
for gm3 at the lowest current Y carries (the pole table below gives the
capacitance).
On W, M1 is wide and short (W = 160, L = 0.5 um), so it runs in weak
inversion at 1.875 uA with a low VSG, and M2 is the narrowest device at the
same length (W = 0.42 um), so the difference of their gate voltages leaves
the I1 source its headroom at every corner (the headroom table below). With
the loop gain near 0.8, however, Zin turns inductive above the W pole and
resonates with the source capacitance, and with a fast W node that resonance
peaked by 5 to 10 dB in our sizing runs. Three
NMOS capacitors of W = L = 4 um on W slow the W pole on purpose, which moves
the resonance into the region where the loop has given up and damps it to
about 3 dB (at most 2.988 dB on the P path and 3.071 dB on the N path, both
at ss_cold_low). That costs bandwidth, and both paths still reach 3.434 MHz
at the worst corner before extraction (``signoff run signoff/zc_cdta.toml``
on commit ecc1861).

The fold runs at the M3 current and is built from PMOS units of W = 1,
L = 2 um. With L = 1 um the fold pole was higher, but the P path's gain
sigma over mismatch was near 4.5 % in our sizing runs, against about 3.6 %
with L = 2 um, and the P path stays as fast as the N path.

The Y sink returns 0.875 of the 1.875 uA of I1, so I3 is 0.53 of I1, just
above the least ratio of one half. A larger I3 would lower the DC error at Z,
which comes from the I1 sources against the Y sinks and from the copies, but
with I1 fixed, each extra 0.1 uA of I3 adds 0.1 uA to each of the fold, Z
and ZC branches (the Z and ZC sources and sinks carry the same current), and
the budget leaves 0.7276 uA. The offset at Z is 71.88 nA
sigma in 40 samples at tt (``signoff run signoff/zc_cdta.toml`` on commit
ecc1861), against the 10 nA of the stretch row, and the biquad must live with
it (DR13, DR18).

Beyond the input range the loop gain keeps rising. At +0.75 uA, the far end
of the biquad's overload, the real part of Zin turns negative at ss_hot_low
(-114.1 ohm, ``make study JOBS=4`` on commit b492c3b), so an input driven that
hard by a source of low impedance could ring. The biquad's overload bench
(DR28) will judge what that does to recovery.

The sizing runs were made with a scratch deck of the same circuit over the
12 corners and 20 to 40 samples at tt, which is not in the repository, so
their figures above were not rerun. Every other figure in this document
names the run that made it.

Study
-----

``make study-amp`` (study/zc_cdta.py) runs the schematic at the 12 corners with
no DC input and with -0.35 and +0.35 uA into P and into N. It tabulates the
current of every branch, the headroom of every stacked device and the gm and
capacitance of X, W, Y and the fold node, and it sets a hand model of each
path beside the bandwidth of the gain bench. The hand model is the nodal
matrix of X, W, Y (and F on the P path) built from the operating-point gm,
gds and capacitances of every device, with nothing fitted, and it comes within
1.3 % of the gain bench at every corner, path and DC input. doc/study/zc_cdta_study.rst
describes the model and its limits, and the run on commit b492c3b found no
miss.

The supply budget counts the transconductor of the next step at 2 uA with its
IB input. The least margin to the 12 uA of the supply row is 0.7276 uA, at
sf_hot_high.

.. include:: study/zc_cdta_currents.rst

Every lower device of a low-voltage cascode keeps at least 45 mV beyond its
saturation voltage, and the I1 source keeps 0.1314 V against the 0.1104 V it
needs at fs_cold_low with +0.35 uA into the cell.

.. include:: study/zc_cdta_headroom.rst

The slowest node is the fold F at -0.35 uA, where it carries 0.65 uA. It holds
250.8 fF against the 288.2 fF that a 5 MHz pole allows at ss_hot_low, so the
fold runs at the M3 current with no overdrive.

.. include:: study/zc_cdta_poles.rst

One run of each bench at tt on the schematic, alone (the sign-off runs them in
parallel at every corner and sample):

.. include:: study/zc_cdta_benches.rst

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, 0 V
     - supply
   * - P, N
     - current input
     - about VDD - 0.2 V
     - low-impedance inputs, Iz = Ip - In
   * - Z
     - current output
     - held near VCM
     - Iz out of the pin
   * - ZC
     - current output
     - held near VCM
     - a copy of Iz
   * - XP, XN
     - current output
     - near the input level
     - transconductor outputs, not drawn yet
   * - IREF
     - current input
     - 0.5 uA drawn from VDD into the pin
     - every fixed bias
   * - IB
     - current input
     - 0.0625 to 0.5 uA
     - transconductor tail, not drawn yet
   * - VCM
     - gate only
     - VDD / 2
     - transconductor reference, not drawn yet

Devices
-------

Sizes are in um. A unit is one instance, and a cascoded unit is a pair of
instances with its own cascode device. The currents are nominal.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Units and size
     - Current (uA)
   * - bias
     - reference diode at IREF
     - 4 NMOS, W = 1, L = 16
     - 0.5
   * - bias
     - VBP feed and PMOS diode
     - 1 NMOS, W = 1, L = 16, into 1 PMOS, W = 4, L = 2
     - 0.125
   * - bias
     - VCN feed and stack
     - 1 PMOS, W = 4, L = 2, into NMOS W = 0.5, L = 4 over W = 0.5, L = 16
     - 0.125
   * - bias
     - VCP feed and stack
     - 1 NMOS, W = 1, L = 16, from PMOS W = 0.5, L = 2 over W = 0.5, L = 4
     - 0.125
   * - each input cell
     - I1 source
     - 15 PMOS, W = 4, L = 2
     - 1.875
   * - each input cell
     - M1
     - PMOS, W = 160 in 16 fingers, L = 0.5, own n-well on X
     - 1.875
   * - each input cell
     - M3
     - 11 NMOS, W = 0.5, L = 2, cascodes W = 0.5, L = 0.5
     - 1.0
   * - each input cell
     - Y sink
     - 7 NMOS, W = 1, L = 16, cascodes W = 2, L = 1
     - 0.875
   * - each input cell
     - M4
     - 2 NMOS as M3, k = 2 / 11
     - 0.18
   * - each input cell
     - Ie sink
     - 5 NMOS, W = 1, L = 16
     - 0.625
   * - each input cell
     - M2
     - PMOS diode, W = 0.42, L = 0.5
     - 0.81
   * - each input cell
     - damping capacitors on W
     - 3 NMOS, W = 4, L = 4, gate on W
     - 0
   * - N path
     - Z sink, ZC sink
     - 11 NMOS each, as M3
     - 1.0 each
   * - P path
     - fold feed
     - 11 NMOS, as M3
     - 1.0
   * - P path
     - fold diode
     - 10 PMOS, W = 1, L = 2, cascodes W = 1, L = 0.5
     - 1.0
   * - P path
     - Z source, ZC source
     - 10 PMOS each, as the fold diode
     - 1.0 each

Benches
-------

The three benches are plain ngspice decks that print one figure a line.
signoff/zc_cdta.toml runs them at the 12 corners of the specification and
in 40 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - Conditions
     - Figures
   * - benches/zin.sp
     - 1 A AC into P, then into N, no source capacitance, Z and ZC at VCM,
       DC input -0.35, 0 and +0.35 uA
     - ``rin_p_kohm``, ``rin_n_kohm`` (1 kHz, zero input), ``re_p_min_ohm``,
       ``re_n_min_ohm`` (least real part from 10 Hz to 10 MHz over the three
       inputs), ``phase_p_max_deg``, ``phase_n_max_deg``,
       ``rin_p_range_kohm``, ``rin_n_range_kohm``
   * - benches/gain.sp
     - as zin, with 1 pF from the driven input to ground
     - ``gain_p`` (signed real part of Iz / Ip at 1 kHz), ``gain_n``
       (-Iz / In), ``copy_zc``, ``bw_p_mhz``, ``bw_n_mhz`` (least first
       -3 dB crossing relative to 1 kHz), ``peak_p_db``, ``peak_n_db``
   * - benches/zout.sp
     - P and N open, Z at VCM
     - ``rout_z_mohm`` (1 kHz), ``iz_dc_na``

The gain bench reads Iz as the current out of Z, so a swapped sense reads -1
and fails the gain rows. The measuring lines of each deck are tested on
stand-in networks with hand-worked answers in tests/test_zc_benches.py. Each
deck switches off ngspice's transient fallback for the operating point, so a
corner whose DC point is found only through it fails instead of printing
figures of a point that may not be a solution.

Sign-off
--------

``signoff run signoff/zc_cdta.toml`` on commit ecc1861 ended in SIGNOFF OPEN.
Every binding row that the schematic can carry is met on it at all 12 corners
and, for the Monte Carlo rows, in all 40 samples. The rows stay open in
signoff/pending because they are judged on the extracted layout, which comes
with release 3, and the supply row waits for the transconductor, which draws
from IB. ``make test`` runs this configuration beside the primitives', and
CI fails when either fails.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst of 12 corners
   * - rin_p, rin_n
     - at most 10 kohm
     - 8.259 kohm (ff_cold_high)
   * - re_zin_p, re_zin_n
     - above 0
     - 2364 ohm (ss_hot_low, +0.35 uA)
   * - re_zin_p_mc, re_zin_n_mc
     - above 0 in 40 samples
     - 2495 and 2625 ohm
   * - gain_p
     - 0.95 to 1.05
     - 0.9942 (fs_cold_low) to 1.001
   * - gain_n
     - 0.95 to 1.05
     - 0.9969 (fs_cold_low) to 1.001
   * - rout_z
     - at least 2 Mohm
     - 184.8 Mohm (ss_cold_low)
   * - bw_p, bw_n
     - at least 2 MHz (3 MHz before extraction)
     - 3.434 and 3.494 MHz (ss_hot_low)
   * - supply_current
     - at most 12 uA
     - not measured, no supply bench yet

The stretch rows of the same run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Status
   * - peaking_p
     - at most 3 dB
     - 2.988 dB (ss_cold_low)
     - met
   * - peaking_n
     - at most 3 dB
     - 3.071 dB (ss_cold_low)
     - missed at one corner
   * - copy_zc
     - 0.95 to 1.05
     - 1.000
     - met
   * - zin_phase_p, zin_phase_n
     - at most 60 deg
     - 64.03 and 64.26 deg (ss_hot_low)
     - missed
   * - rin_p_range, rin_n_range
     - at most 10 kohm over the three DC inputs
     - 13.64 kohm (ff_cold_high, at -0.35 uA)
     - missed at every corner
   * - rin_p_mc, rin_n_mc
     - at most 10 kohm in 40 samples
     - 11.57 and 12.85 kohm
     - missed
   * - gain_p_mc, gain_n_mc
     - 0.95 to 1.05 in 40 samples
     - 0.9100 to 1.097 and 0.9318 to 1.062
     - missed
   * - z_offset_sigma
     - at most 10 nA
     - 71.88 nA
     - missed
   * - gm_tuning, rout_x, area
     - 
     - not measured
     - no transconductor, no layout

At -0.35 uA the loop gain is lower, so rin rises to 10.7 to 13.6 kohm. The
stretch row over the input range misses at every corner, and holding it would
take T so high at +0.35 uA that the real part would no longer hold in every
sample. The mismatch rows miss because the units on Y and on the fold are
small for bandwidth. The offset at Z comes from the I1 sources against the Y
sinks and from the copies, and DR13, DR18 and DR25 in doc/design_review.rst
keep it open for the biquad. The N path's peaking sits 0.07 dB over its row at
ss_cold_low, where the loop gain is highest. A fourth damping capacitor on W
would trade bandwidth for it, which we have not run on this sizing.

CI runs both configurations side by side after pytest and the layout check.
A clean clone of commit 716cf09, run as ``bash .ci/run`` with an empty HOME on
two cores (``taskset -c 0,1``), took 540 s in all, of which pytest took 299 s
and the two sign-off runs 61 s (primitives) and 223 s (zc_cdta), well inside
the 60 minutes allowed.

The three faults of the specification are planted by patches in
tests/cases/faults/. Each fails its row on the schematic at every one of the
12 corners (same run):

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - feedback_over_unity_p
     - M4 of the P cell doubled to 4 units (a copy of the cell,
       input_cell_fb.sch)
     - re_zin_p, from -14451 to -7958 ohm
   * - feedback_over_unity_n
     - the same on the N cell
     - re_zin_n, from -14451 to -7958 ohm
   * - output_mirror_width
     - an eleventh unit in the Z source of the P path (10 % wider)
     - gain_p, from 1.094 to 1.101
