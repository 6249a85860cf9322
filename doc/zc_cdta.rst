The ZC-CDTA
===========

The ZC-CDTA (Z-copy current differencing transconductance amplifier) takes
two input currents at P and N and gives their difference Iz = Ip - In out of
Z, with a copy of it out of ZC. A transconductor then turns the voltage that
Iz builds on a load at Z into the currents XP and XN. The whole amplifier is
drawn in blocks/zc_cdta/zc_cdta.sch: both input cells, the Z and ZC outputs,
the bias generator and the transconductor (blocks/zc_cdta/transconductor.sch).

Each input is one positive-feedback input cell (see "The input cell"). A current
into P raises the current of M3 in the P cell, and a current into N raises the
current of M3 in the N cell. The N cell's M3 current is copied by NMOS devices
that sink from Z and ZC. The P cell's M3 current is copied once into a PMOS
diode, the fold, whose PMOS copies source into Z and ZC. The bias currents of
the two paths cancel at Z, and what is left is Ip - In, out of Z.

Every mirror is a low-voltage cascode mirror. M3, M4 and every NMOS copy of
M3 share one drain voltage set by VCN, which keeps their lower parts at least
66.8 mV beyond saturation at every corner and DC input (``make study-amp
JOBS=4`` on commit e3a4b72), so the copies match M3
without the 0.55 V mismatch of drain voltages (DR11) that an uncascoded copy
feeding the fold would see. The fold diode and its copies are cascoded
from VCP in the same way. All biases come from the 0.5 uA at IREF through
mirrors, so the supply current follows IREF and hardly moves with process.

The transconductor is an NMOS pair with Z and VCM on its gates and its tail
copied 5:4 from the current fed into IB. PMOS diodes load the two drains, and
PMOS copies of them with NMOS mirrors form the two outputs, so that
XP = I5 - I6 = +gm (VZ - VCM) and XN = I6 - I5 = -gm (VZ - VCM), each read as
the current out of the pin.

The schematics are written by blocks/zc_cdta/draw.py from its tables of unit
devices (``python blocks/zc_cdta/draw.py``), and ``make schematics`` netlists
them with xschem. Every matched device is a row of separate units of one size,
so every unit draws its own mismatch in a Monte Carlo run and a planted fault
is one more unit. A unit longer than 4 um is drawn as series parts on one
gate, because netgen merges devices only in parallel and the layout will
draw it that way (DR34).

Sizing for bandwidth
--------------------

The first sizing of the input cell was drawn for T and matching alone, and
with the 1 pF source and two output copies on Y it reached only 1.74 to
1.97 MHz over the corners. We therefore sized this amplifier from its loads.
Three nodes set the bandwidth of a path: X with the 1 pF source, W inside the
feedback loop, and Y, which carries M3, M4 and every copy of M3. The P path
adds the fold node F, which carries the fold diode and its two copies.

On W, M1 is wide and short (W = 160, L = 0.5 um), so it runs in weak
inversion at 1.875 uA with a low VSG, and M2 is the narrowest device at the
same length (W = 0.42 um), so the difference of their gate voltages leaves
the I1 source its headroom at every corner (the headroom table below). With
the loop gain near 0.8, Zin turns inductive above the W pole and resonates
with the source capacitance. In release 2, with small units on Y (W = 0.5,
L = 2 um) and F (W = 1, L = 2 um), that resonance peaked by 5 to 10 dB in
sizing runs of a scratch deck that is not in the repository, and
four NMOS capacitors of W = L = 4 um on W damped it to 2.559 dB at the cost
of bandwidth (3.301 MHz at worst, ``signoff run signoff/zc_cdta.toml`` on
commit e82cd07).

The DC-accuracy sizing below made the units on Y and F four times larger in
area, so the Y and F poles now sit at 3.1 to 5.3 MHz at ss_cold_low with
no DC input (the offset table of the study) and damp the loop themselves. The damping capacitors are gone.
Both paths peak at most 2.798 dB and reach 2.733 MHz (P) and 2.949 MHz (N)
at the worst corner, ss_hot_low, above the 2.6 MHz that the plan keeps
before extraction (``signoff run signoff/zc_cdta.toml`` on commit babdb57).
These are Iz over the current of the 1 pF source. Without the source
capacitance Iz / Ip on P falls under 2 MHz with -0.35 uA into P at tt and at
every 85 C corner, so a source lighter than 1 pF sees less bandwidth.

The Y sink returns 0.875 of the 1.875 uA of I1, so I3 is 0.53 of I1, just
above the least ratio of one half. With I1 fixed, each extra 0.1 uA of I3
adds 0.1 uA to each of the fold, Z and ZC branches, and a lower I3 would put
the copy nodes at -0.35 uA under a third of their current at zero input.

Beyond the input range the loop gain keeps rising. At +0.75 uA, the far end
of the biquad's overload, the real part of Zin turns negative at ss_hot_low
(-93.56 ohm, ``make study JOBS=2`` on commit 06b9b22), so an input driven that
hard by a source of low impedance could ring. The biquad's overload bench
(DR28) will judge what that does to recovery.

DC accuracy
-----------

The biquad turns every DC current error at Z into a voltage on its
capacitor, and its transconductors are linear over only about 20 mV. With
gm2 = 4.4 uS the plan asks the amplifier for a Z offset of 25 nA sigma or
less and X zero-input currents within 5 nA, which keeps 3 sigma of
V2 - VCM near 25 mV. Release 2 gave 71.71 nA, so the amplifier was resized
for it before the layout freezes its units.

The offset at Z is the sum of five matched groups: M3 of each cell against
the copy that carries its current to Z (the fold feed on P, the Z sink on
N), the fold diode against the Z source, I1 of the P cell against I1 of the
N cell, and the two Y sinks. The kit's mismatch model varies only the
threshold, so each group adds I (gm/ID) sigma(dVth). In release 2 the two M3
groups gave about 44 nA each, the fold 28 nA, I1 24 nA and the Y sinks 6 nA
(``make study-amp JOBS=3`` on commit 9f8a64c). At a fixed bias current and a
fixed pole, the current error of a mirror grows as the square root of its
gm / ID, so the levers were more area at lower gm / ID where the node can
afford the pole, and more area alone for I1, which sits on X beside the
1 pF source and has no headroom for degeneration.

The design takes these steps:

* M3, M4 and every NMOS copy of M3 are two series parts of W = 0.5,
  L = 3.5 um, 3.5 times the release 2 area at a gm / ID of the chain of 14.3
  instead of 20.
* The fold diode and its copies are PMOS units of W = 1.5, L = 4 um.
* I1 has its own unit of W = 8, L = 4 um, the W / L of release 2 at four
  times the area. The VBP diode uses the same unit, so I1 copies a device of
  its own size.
* Every sink of W = 1, L = 16 um is four series parts of L = 4 um, as the
  layout will draw it (DR34), and the VCN and VCP stacks are longer
  (W = 0.5 um, L = 32 and 8 um as parts of 4 um), which keeps the lower
  devices of the low-voltage cascodes 66.8 mV or more beyond saturation.
* The damping capacitors on W are dropped.

We recorded each step as a commit on the way and ran the same three
commands on each: ``signoff sim signoff/zc_cdta.toml gain zin supply
--schematic`` for the 12 corners, and ``signoff sim signoff/zc_cdta.toml
zout --corner tt --schematic`` and ``signoff sim signoff/zc_cdta.toml gain
--corner tt --schematic`` for 40 samples. A set of 40 samples gives a sigma
to about 11 %, and it draws other numbers whenever devices are added ahead
of others in the netlist, so the hand sum of the study is the steadier guide.

.. list-table:: Sizing attempts for the Z offset, least bandwidth and largest peaking over the 12 corners, sigmas over 40 samples at tt
   :header-rows: 1

   * - Commit
     - Change
     - bw_p / bw_n (MHz)
     - Peaking (dB)
     - Z offset sigma (nA)
     - Gain sigma P / N (%)
   * - 7217657
     - release 2 as landed
     - 3.301 / 3.374
     - 2.559
     - 71.7
     - 5.01 / 3.85
   * - e33fbfb
     - 1: M3, M4 and copies L = 4 um, I1 W = 6, L = 3 um
     - 2.993 / 2.861
     - 2.411
     - 46.8
     - 3.21 / 2.03
   * - 53b24b5
     - 2: and the fold W = 1, L = 4 um, three damping capacitors
     - 2.677 / 2.977
     - 2.569
     - 47.4
     - 2.61 / 2.01
   * - e4e02aa
     - 3: M3 group L = 6 um in two parts, one damping capacitor
     - 2.754 / 2.805
     - 2.282
     - 34.2
     - 1.60 / 1.52
   * - 3b7d742
     - 4: no damping capacitor
     - 3.130 / 3.195
     - 3.508
     - 34.9
     - 1.82 / 1.68
   * - 78c4f10
     - 5: M3 group L = 7 um in two parts
     - 2.918 / 2.897
     - 2.723
     - 32.7
     - 1.70 / 1.45
   * - aff335c
     - 6: M3 group L = 8 um in two parts
     - 2.710 / 2.600
     - 1.996
     - 31.1
     - 1.63 / 1.31
   * - 63eb524
     - 7: attempt 5 with I1 W = 8, L = 4 um
     - 2.921 / 2.892
     - 2.835
     - 30.8
     - 1.70 / 1.44
   * - 542262e
     - 8: and the fold W = 1.5, L = 4 um, sinks in series parts
     - 2.689 / 2.894
     - 2.309
     - 27.0
     - 1.89 / 1.32
   * - df4d43a
     - 9: attempt 8 with the M3 group L = 8 um
     - 2.482 / 2.608
     - 1.536
     - 25.6
     - 1.82 / 1.19
   * - babdb57
     - the design: attempt 8 with VCN and VCP raised and the transconductor of this release
     - 2.733 / 2.949
     - 2.798
     - 25.5
     - 1.72 / 1.13

Attempt 4 shows what one damping capacitor costs once Y is slow (0.38 MHz
on P), and that without any the P path peaks 3.508 dB at sf_hot_high while
the M3 group is at L = 6 um. From L = 7 um (attempt 5) the slower Y nodes
damp the loop enough to meet the 3 dB row without capacitors. Attempts 6 and 9 push
M3 to L = 8 um and reach 31.1 and 25.6 nA, but the N path falls to
2.600 MHz and the P path to 2.482 MHz, so L = 7 um is kept. The design
(attempt 8 with the higher VCN and VCP and the transconductor of this release)
gives 25.53 nA sigma in the 40 samples of CI and 26.25 nA in 200 samples of
seed 2 (``make mc RUNS=200 SEED=2`` on commit d624e93), at the 25 nA aim but
well above the 10 nA of the stretch row z_offset_sigma, which stays missed.
The gain sigma is 1.72 % on P and 1.13 % on N, inside the 2 % aim, and the
Monte Carlo gain and rin rows now hold in every sample of CI.

The offset budget of the amplifier study splits the sigma by group, by hand
and by simulating each group alone, and sets its root sum beside the full
Monte Carlo figure.

By hand the five groups give 16.85 nA (M3 of P), 16.86 nA (M3 of N),
15.54 nA (fold), 12.16 nA (I1) and 6.29 nA (Y sinks), a root sum of
31.58 nA. Simulated one at a time over the same 40 seeds they give 17.71,
15.95, 16.56, 11.11 and 5.89 nA (``make study-amp JOBS=4`` on commit
e3a4b72), so every group agrees with its hand figure within 10 %, inside
the scatter of a 40-sample sigma. The hand figure of a stacked group takes
the composite gm of its series chain, 14.3 /V for M3 against 19.95 /V for
the top part alone, which would read 22 % high. With every device varying
the same seeds give 25.53 nA, and the 200 samples 26.25 nA. The full Monte
Carlo reads below the root sum of its groups for a cause not found, so the
hand sum of 31.58 nA is the figure to plan the biquad with.

.. include:: study/zc_cdta_offset.rst

The total gate area grew from 1530 to 2556 um2, most of it in I1 (960 um2
for both cells), against the 2500 um2 that the stretch row area allows the
laid-out block. I1 at the release 2 area would give about 24 nA instead of
12 nA in its group.

The transconductor's X zero-input currents are the other half of the biquad's
DC error. They are now -0.659 to -0.094 nA at every corner (next section),
so the study predicts 3 sigma of V2 - VCM in the biquad from the Z offset
alone: 24.92 mV with the 40-sample sigma and 0.659 nA on each X output
(``make study-amp JOBS=4`` on commit e3a4b72), just past the 20 mV linear
range. With the hand sum of 31.58 nA it would be 30.75 mV, so the biquad
must still expect some samples outside the linear range (DR33).
The prediction counts only the systematic X currents. Their mismatch spread,
17 and 18.6 nA sigma on XP and XN in 40 samples (section Transconductor), is
of the same order as the Z offset and is not in it, so the biquad's own
Monte Carlo run (release 3) is the figure to trust.

Transconductor
--------------

The transconductor turns VZ - VCM into XP = I5 - I6 and XN = I6 - I5, each
read as the current out of the pin. Its NMOS pair, M5 with Z on its gate and
M6 with VCM, runs in weak inversion so that gm follows IB over the whole 8:1
range. Each side is four units of W = 4, L = 1 um. The tail MT is five units
of W = 2, L = 4 um copied from the four units of the IB diode, so the pair
carries 1.25 IB. We need that ratio at 85 C, where gm / ID of M5 falls to
about 22 /V. With the tail copied 1:1, gm at IB = 0.35 uA was only 3.752 uS
at ss_hot_low against the 4.4 uS that the biquad asks there (``signoff sim
signoff/zc_cdta.toml gm --schematic`` on commit cb048ef, which holds the new
bench and the old transconductor).

PMOS diodes MD5 and MD6 load the two drains. MXP copies MD5 into XP and MXN
copies MD6 into XN. The sinks come from the other side: MK6 copies MD6 into
the NMOS diode MN6, and MSP copies MN6 out of XP, and likewise MK5, MN5 and
MSN for XN. The K branches run at half current to save supply, so MK5, MK6,
MN5 and MN6 have one unit where the diodes, sources and sinks have two. The
PMOS unit is the I1 source, W = 4, L = 2 um. The NMOS unit is the W = 1,
L = 16 um sink, drawn as four series parts of L = 4 um on one gate.

An output carries no current at VZ = VCM only if every copy works at the drain
voltage of its diode. XP and XN feed the N input of the next amplifier, which
sits near VDD - 0.2 V, and a PMOS cascode does not fit in that headroom. So
MXP and MXN keep their drains on the pins, and the diodes and K feeds are
brought to the pins' level instead. Each of MD5, MD6, MK5 and MK6 works under
a cascode of W = 10, L = 0.5 um, which is one finger of M1, in its own n-well
tied to its source. The cascode gates sit on VR, one M2 drop below VDD. VR is
made by a replica of M2 (13 series parts of W = 0.42, L = 0.5 um) that carries
IB / 8 from a sink on the IB diode. A cascode then holds its source one M1
drop above VR, which is how the input cell makes its own level,
VX = VDD - VSG(M2) + VSG(M1). The current densities of the replica and the
cascodes are close to those of M2 and M1 in the cell, so the level follows N
over process and temperature. The replica draws nothing from P or N.

On the NMOS side the diodes MN5 and MN6 and the sinks MSP and MSN are
low-voltage cascodes on VCN, as the Y sink of the input cell is, so all four
lower devices work at the same drain voltage of about 0.2 V. VCN is therefore
a pin of the transconductor. The cascodes are W = 16, L = 1 um. With W = 4 um
the lower devices kept only 24 mV beyond saturation at ss_cold_low with Z 30
mV off VCM (``make study-amp JOBS=2`` on commit 180ea59), and the wider
cascode lowers its VGS to leave them 63 mV there.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - supply
   * - Z, VCM
     - gate only
     - inputs of the pair
   * - IB
     - current input
     - 0.0625 to 0.5 uA drawn from VDD into the pin, sets the tail and VR
   * - VCN
     - gate only
     - gate of the NMOS cascodes, from the bias generator
   * - XP, XN
     - current output
     - +gm (VZ - VCM) and -gm (VZ - VCM), out of the pin

The gm bench holds XP and XN at the DC voltage of the open N input, copied by
a controlled source so that N is not loaded, because that is where an X output
works when it drives an N input. The zout bench holds them there too. The
table gives the bench's figures at every corner. The offsets are at
IB = 0.5 uA and are held to 5 nA by the stretch rows x_offset_p and
x_offset_n. gm is at 1 kHz, and the phase is the lag of XP and of -XN behind
VZ at 100 kHz with IB = 0.35 uA, which is printed and not judged.

.. list-table::
   :header-rows: 1

   * - Corner
     - XP offset (nA)
     - XN offset (nA)
     - gm at 0.5 uA (uS)
     - gm at 0.35 uA (uS)
     - Tuning ratio
     - Lag of XP (deg)
     - Lag of -XN (deg)
     - Linear range (mV)
     - Supply (uA)
   * - tt
     - -0.1600
     - -0.1600
     - 7.711
     - 5.505
     - 7.222
     - 5.045
     - 5.073
     - 26.34
     - 11.22
   * - ss_cold_low
     - -0.2809
     - -0.2809
     - 8.886
     - 6.379
     - 7.048
     - 4.655
     - 4.687
     - 22.39
     - 10.93
   * - ss_hot_low
     - -0.09076
     - -0.09076
     - 6.570
     - 4.679
     - 7.293
     - 5.620
     - 5.654
     - 30.65
     - 11.21
   * - ff_cold_high
     - -0.5371
     - -0.5371
     - 9.294
     - 6.694
     - 6.945
     - 4.423
     - 4.447
     - 22.15
     - 11.17
   * - ff_hot_high
     - -0.1560
     - -0.1560
     - 6.830
     - 4.871
     - 7.243
     - 5.378
     - 5.405
     - 30.19
     - 11.39
   * - ff_hot_low
     - -0.1054
     - -0.1054
     - 6.636
     - 4.728
     - 7.268
     - 5.448
     - 5.479
     - 30.52
     - 11.24
   * - sf_cold_low
     - -0.2382
     - -0.2382
     - 8.976
     - 6.446
     - 7.029
     - 4.520
     - 4.548
     - 22.58
     - 10.98
   * - fs_cold_low
     - -0.6248
     - -0.6248
     - 8.885
     - 6.391
     - 6.973
     - 4.652
     - 4.686
     - 22.06
     - 10.89
   * - sf_hot_high
     - -0.1170
     - -0.1170
     - 6.834
     - 4.873
     - 7.263
     - 5.398
     - 5.425
     - 30.28
     - 11.40
   * - fs_hot_high
     - -0.1828
     - -0.1828
     - 6.759
     - 4.820
     - 7.227
     - 5.523
     - 5.552
     - 30.22
     - 11.36
   * - ss_hot_low_rc_high
     - -0.09076
     - -0.09076
     - 6.570
     - 4.679
     - 7.293
     - 5.620
     - 5.654
     - 30.65
     - 11.21
   * - ff_cold_high_rc_low
     - -0.5371
     - -0.5371
     - 9.294
     - 6.694
     - 6.945
     - 4.423
     - 4.447
     - 22.15
     - 11.17

The figures come from ``signoff sim signoff/zc_cdta.toml gm --schematic`` and
``signoff sim signoff/zc_cdta.toml supply --schematic`` on commit 97f781a.
XN carries the same offset as XP and gm at 0.35 uA is the same on both
outputs to four digits. The old transconductor gave -22.58 to -10.38 nA on
the same bench (commit cb048ef). The least gm at 0.35 uA and 85 C is
4.679 uS at ss_hot_low, and the least tuning ratio 6.945 at ff_cold_high.

The offsets above are systematic. In 40 mismatch samples at tt the offset of
XP spreads with a standard deviation of 17 nA and that of XN with 18.6 nA
(``signoff sim signoff/zc_cdta.toml gm --schematic --corner tt --samples 40``
on commit 97f781a), against 14.7 and 14.2 nA for the old transconductor on
the same bench. The half-current K branches of one unit add to it, and in the
biquad it remains part of the DC error of the Z nodes (DR13, DR27).

The long NMOS mirrors put the K nodes, with their large gates, at the lowest
poles, so the outputs lag VZ by 4.4 to 5.7 degrees at 100 kHz with
IB = 0.35 uA. At IB = 0.0625 uA the lag grows to 16.7 to 20.7 degrees. The
linear range is that of a weak-inversion pair, a little over 2 n kT/q, so the
biquad's Z nodes must stay within about 20 mV of VCM for gm to hold.

At IB = 0.5 uA the transconductor draws 2.046 to 2.125 uA from VDD, counting
the IB diode and the replica, which takes 0.062 to 0.066 uA (``make study-amp
JOBS=2`` on commit 97f781a). That leaves the whole amplifier at 11.40 uA at
worst (sf_hot_high). The output resistance of XP and XN is at least
11.77 Mohm at fs_cold_low, where the N level sits closest to VDD, and at most
50.35 Mohm (``signoff sim signoff/zc_cdta.toml zout --schematic`` on commit
97f781a).

The same study checks the headroom of every stacked device at every corner,
with XP and XN at VDD - 0.2 V and Z at VCM or 30 mV off it. At ss_cold_low
with Z at VCM the tail keeps 0.158 V beyond its saturation voltage, M5 and M6
0.2505 V, the PMOS diodes and K feeds 0.1291 V, the XP and XN sources
0.1467 V, and the drain parts of the NMOS diodes and sinks 0.0917 and
0.0950 V. At ss_hot_low these are 0.2309, 0.3605, 0.1943, 0.1265, 0.1216 and
0.1254 V. At both corners every cascode keeps more than 0.29 V. With Z 30 mV
off VCM the least is 0.0631 V at ss_cold_low, on the NMOS diode of the side
that carries more current, and 0.0447 V anywhere (sf_cold_low). The lower
parts of a series stack work in triode as parts of one long device and are
not judged. The study also sets a hand gm beside the gm
bench at every corner, gm5 2 gs6 / (gs5 + gs6) from the operating point of the
pair with gs = gm + gmbs. It reads 0.7 to 1.4 % above the bench, and
tests/test_transconductor.py holds the same comparison at tt within 3 %.

.. include:: study/zc_cdta_transconductor.rst

Study
-----

``make study-amp`` (study/zc_cdta.py) runs the schematic at the 12 corners with
no DC input and with -0.35 and +0.35 uA into P and into N. It tabulates the
current of every branch, the headroom of every stacked device and the gm and
capacitance of X, W, Y and the fold node, it sets a hand model of each
path beside the bandwidth of the gain bench, and it reads XGM's branches,
headroom and gm. The hand model is the nodal matrix of X, W, Y (and F on
the P path) built from the operating-point gm, gds and capacitances of every
device, with nothing fitted, and it reads 2.0 to 5.6 % above the gain bench
at every corner, path and DC input. It also writes the offset budget of the
section "DC accuracy". "Amplifier study of the ZC-CDTA" describes the model
and its limits. Every figure in this section comes from ``make study-amp
JOBS=4`` on commit e3a4b72.

The supply budget below is the simulated current from VDD at every corner,
with IREF and IB at 0.5 uA each fed from VDD, so it holds both sources and
the transconductor. The transconductor draws 2.046 to 2.125 uA of it. The
least margin to the 12 uA of the supply row is 0.6371 uA at sf_hot_high
(11.36 uA), above the 0.5 uA that the plan asks and under the 11.5 uA that
the DC-accuracy step allowed.

.. include:: study/zc_cdta_currents.rst

Every lower device of a low-voltage cascode keeps at least 66.8 mV beyond
its saturation voltage in the input cells and outputs (fold feed at
fs_cold_low with +0.35 uA into P), and at least 64.3 mV in the
transconductor (K feed at fs_cold_low with Z 30 mV off VCM). The I1 source
keeps 0.1308 V against the 0.1104 V it needs at fs_cold_low with +0.35 uA
into the cell, and the fold gate keeps VDD - VSG(fold) at 0.4444 V or more
at ss_cold_low.

.. include:: study/zc_cdta_headroom.rst

The copy nodes no longer meet the study's own rule of a 5 MHz pole at
-0.35 uA, because the DC-accuracy sizing put four times the area on them.
At ss_hot_low and -0.35 uA, F carries 729.5 fF against the 278.5 fF that
the rule allows, YN 769.7 fF and YP 550.0 fF against 342.6 fF. The rule
was a means to the bandwidth rows. Counted against the 1 pF source's current
the least bandwidth is 2.733 MHz, but row bw_p misses as Iz / Ip (section
Sign-off). The rule's misses are listed in signoff/pending
(``miss:zc_study:copy_node_pole``).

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
     - VDD - 0.2 V in the benches, the level of an input it feeds
     - XP = +gm (VZ - VCM), XN = -gm (VZ - VCM), out of the pin
   * - IREF
     - current input
     - 0.5 uA drawn from VDD into the pin
     - every fixed bias
   * - IB
     - current input
     - 0.0625 to 0.5 uA drawn from VDD into the pin
     - transconductor tail, sets gm
   * - VCM
     - gate only
     - VDD / 2
     - transconductor reference

Devices
-------

Sizes are in um. A unit is one instance, and a cascoded unit is a pair of
instances with its own cascode device. A unit longer than 4 um is drawn as
series parts of at most 4 um on one gate, as the layout will draw it. The
part at the drain keeps the unit's name (MSY_3), and the parts below it are
named MSY_3_s1 and so on toward the source. The currents are nominal.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Units and size
     - Current (uA)
   * - bias
     - reference diode at IREF
     - 4 NMOS, W = 1, L = 16 in 4 parts
     - 0.5
   * - bias
     - VBP feed and PMOS diode
     - 1 NMOS, W = 1, L = 16 in 4 parts, into 1 PMOS, W = 8, L = 4
     - 0.125
   * - bias
     - VCN feed and stack
     - 1 PMOS, W = 8, L = 4, into NMOS W = 0.5, L = 4 over W = 0.5, L = 32 in 8 parts
     - 0.125
   * - bias
     - VCP feed and stack
     - 1 NMOS, W = 1, L = 16 in 4 parts, from PMOS W = 0.5, L = 2 over W = 0.5, L = 8 in 2 parts
     - 0.125
   * - each input cell
     - I1 source
     - 15 PMOS, W = 8, L = 4
     - 1.875
   * - each input cell
     - M1
     - PMOS, W = 160 in 16 fingers, L = 0.5, own n-well on X
     - 1.875
   * - each input cell
     - M3
     - 11 NMOS, W = 0.5, L = 7 in 2 parts, cascodes W = 0.5, L = 0.5
     - 1.0
   * - each input cell
     - Y sink
     - 7 NMOS, W = 1, L = 16 in 4 parts, cascodes W = 2, L = 1
     - 0.875
   * - each input cell
     - M4
     - 2 NMOS as M3, k = 2 / 11
     - 0.18
   * - each input cell
     - Ie sink
     - 5 NMOS, W = 1, L = 16 in 4 parts
     - 0.625
   * - each input cell
     - M2
     - PMOS diode, W = 0.42, L = 0.5
     - 0.81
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
     - 10 PMOS, W = 1.5, L = 4, cascodes W = 1, L = 0.5
     - 1.0
   * - P path
     - Z source, ZC source
     - 10 PMOS each, as the fold diode
     - 1.0 each
   * - transconductor
     - IB diode, tail
     - 4 and 5 NMOS, W = 2, L = 4
     - IB and 1.25 IB
   * - transconductor
     - pair M5 (gate Z), M6 (gate VCM)
     - 4 NMOS each, W = 4, L = 1
     - 0.625 IB each
   * - transconductor
     - PMOS diodes MD5, MD6 and sources MXP, MXN
     - 2 PMOS each, W = 4, L = 2, the diodes under cascodes W = 10, L = 0.5 on VR
     - 0.625 IB each
   * - transconductor
     - K feeds MK5, MK6
     - 1 PMOS each, W = 4, L = 2, under cascodes W = 10, L = 0.5 on VR
     - 0.31 IB each
   * - transconductor
     - NMOS diodes MN5, MN6 and sinks MSP (XP), MSN (XN)
     - 1 and 2 NMOS, W = 1, L = 16 in 4 parts, cascodes W = 16, L = 1 on VCN
     - 0.31 IB and 0.625 IB
   * - transconductor
     - replica of M2 (VR) and its sink
     - PMOS W = 0.42, L = 6.5 in 13 parts, NMOS W = 2, L = 8 in 2 parts
     - IB / 8

The whole amplifier holds 2556 um2 of gate (computed from the netlist of
commit babdb57), against 1534 um2 in release 2.

Benches
-------

The five benches are plain ngspice decks that print one figure a line.
signoff/zc_cdta.toml runs them at the 12 corners of the specification and
the first three also in 40 mismatch samples at tt. In every bench IREF and IB
are 0.5 uA fed from VDD and Z and ZC are held at VCM = VDD / 2. XP and XN are
held at VDD - 0.2 V in the zin, gain and supply benches, and at the DC
voltage of the open N input in the zout and gm benches, where their own
current is read.

.. list-table::
   :header-rows: 1

   * - Bench
     - Conditions
     - Figures
   * - benches/zin.sp
     - 1 A AC into P, then into N, no source capacitance,
       DC input -0.35, 0 and +0.35 uA
     - ``rin_p_kohm``, ``rin_n_kohm`` (1 kHz, zero input), ``re_p_min_ohm``,
       ``re_n_min_ohm`` (least real part from 10 Hz to 10 MHz over the three
       inputs), ``phase_p_max_deg``, ``phase_n_max_deg``,
       ``rin_p_range_kohm``, ``rin_n_range_kohm``
   * - benches/gain.sp
     - as zin, with 1 pF from the driven input to ground
     - ``gain_p`` (signed real part of Iz / Ip at 1 kHz), ``gain_n``
       (-Iz / In), ``copy_zc``, ``bw_p_mhz``, ``bw_n_mhz`` (least first
       -3 dB crossing, relative to 1 kHz, of Iz over the current of the
       1 pF source (not Iz / Ip)), ``peak_p_db``, ``peak_n_db``
   * - benches/zout.sp
     - P and N open, 1 V AC on Z, then XP, then XN
     - ``rout_z_mohm`` and ``rout_x_mohm`` (1 kHz, printed once for XP and
       once for XN, so that both are judged), ``iz_dc_na``
   * - benches/gm.sp
     - P and N open, 1 V AC on Z against VCM, IB at 0.5, 0.35 and 0.0625 uA,
       then a ramp of Z from VCM - 0.2 V to VCM + 0.2 V at 1 mV/us
     - ``gm_xp_us``, ``gm_xn_us``, ``gm_xp_mid_us``, ``gm_xn_mid_us``,
       ``gm_xp_low_us``, ``gm_xn_low_us`` (real part at 1 kHz, XN with its
       sign turned), ``tuning_ratio``, ``ixp_dc_na``, ``ixn_dc_na`` (at
       IB = 0.5 uA), ``phase_xp_deg``, ``phase_xn_deg`` (lag of XP and of
       -XN at 100 kHz with IB = 0.35 uA), ``linear_mv``, ``xp_span_ua``,
       ``xn_span_ua``
   * - benches/supply.sp
     - P and N open, IB at 0.5 and then 0.0625 uA
     - ``idd_ua``, ``idd_low_ib_ua`` (current from the VDD source, which
       feeds IREF and IB)

The gain bench reads Iz as the current out of Z, so a swapped sense reads -1
and fails the gain rows. The tuning ratio is the lesser of gm at the top of
the IB range over gm at the bottom, for XP and for XN, and it is made negative
when either output turns the wrong way at either end, so a swapped output
fails the gm_tuning row. The linear range is read from the slope of the ramp,
because a DC sweep of the whole amplifier falls back to gmin stepping at
every point. Such a sweep took 47 s in a trial deck at tt that is not in the
repository, and the whole gm bench 7.0 s in the study's timed run (commit
e288f9a), where the two read the edges of the linear range within 0.2 %. The
measuring lines of each deck are tested on stand-in networks with
hand-worked answers in tests/test_zc_benches.py, and the gm bench once against
the operating point of the pair in tests/test_transconductor.py. Each deck
switches off ngspice's transient fallback for the operating point, so a
corner whose DC point is found only through it fails instead of printing
figures of a point that may not be a solution.

Sign-off
--------

``signoff run signoff/zc_cdta.toml`` on commit babdb57 ended in SIGNOFF OPEN
after 129 s on eight cores. Every binding row but bw_p is met on the schematic
at all 12 corners and, for the Monte Carlo rows, in all 40 samples. The
binding rows stay open in signoff/pending because they are judged on the
extracted layout, which comes later in release 3. ``make test`` runs this
configuration beside the primitives', and CI fails when either fails.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst of 12 corners
     - Status
   * - supply_current
     - at most 12 uA
     - 11.36 uA (sf_hot_high)
     - met on the schematic, waits for the layout
   * - rin_p, rin_n
     - at most 10 kohm
     - 7.994 kohm (ff_cold_high)
     - met on the schematic, waits for the layout
   * - re_zin_p, re_zin_n
     - above 0
     - 2345 ohm (ss_hot_low, +0.35 uA)
     - met on the schematic, waits for the layout
   * - re_zin_p_mc, re_zin_n_mc
     - above 0 in 40 samples
     - 3299 and 3573 ohm
     - met on the schematic, waits for the layout
   * - gain_p
     - 0.95 to 1.05
     - 0.9960 (fs_cold_low) to 0.9998
     - met on the schematic, waits for the layout
   * - gain_n
     - 0.95 to 1.05
     - 0.9969 (fs_cold_low) to 0.9999
     - met on the schematic, waits for the layout
   * - rout_z
     - at least 2 Mohm
     - 647.7 Mohm (ss_cold_low)
     - met on the schematic, waits for the layout
   * - bw_p
     - at least 2 MHz (2.6 MHz before extraction)
     - 2.733 MHz (ss_hot_low)
     - missed as Iz / Ip (no source capacitance) with -0.35 uA into P
       at tt and at every 85 C corner, worst ss_hot_low; 2.733 MHz is
       counted against the 1 pF source's current
   * - bw_n
     - at least 2 MHz (2.6 MHz before extraction)
     - 2.949 MHz (ss_hot_low)
     - met on the schematic, waits for the layout

The stretch rows of the same run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Status
   * - gm_tuning
     - at least 4
     - 6.942 (ff_cold_high)
     - met
   * - rout_x
     - at least 2 Mohm
     - 11.58 Mohm (fs_cold_low)
     - met
   * - x_offset_p, x_offset_n
     - -5 to 5 nA
     - -0.659 to -0.094 nA
     - met
   * - copy_zc
     - 0.95 to 1.05
     - 1.000
     - met
   * - peaking_p, peaking_n
     - at most 3 dB
     - 2.674 and 2.798 dB (ss_hot_low)
     - met
   * - gain_p_mc, gain_n_mc
     - 0.95 to 1.05 in 40 samples
     - 0.9637 to 1.029 and 0.9778 to 1.022
     - met
   * - rin_p_mc, rin_n_mc
     - at most 10 kohm in 40 samples
     - 9.619 and 8.929 kohm
     - met
   * - zin_phase_p, zin_phase_n
     - at most 60 deg
     - 70.46 and 68.41 deg (ss_hot_low)
     - missed
   * - rin_p_range, rin_n_range
     - at most 10 kohm over the three DC inputs
     - 13.22 kohm (ff_cold_high, at -0.35 uA)
     - missed at every corner
   * - z_offset_sigma
     - at most 10 nA
     - 25.53 nA
     - missed, nine attempts in "DC accuracy"
   * - area
     - at most 2500 um2
     - not measured
     - no layout yet

At -0.35 uA the loop gain is lower, so rin rises to 10.5 to 13.2 kohm. The
stretch row over the input range misses at every corner, and holding it would
take T so high at +0.35 uA that the real part would no longer hold in every
sample. The phase of Zin rose from 62.90 degrees in release 2 to 70.46
degrees, because the damping capacitors that held it there cost more
bandwidth than the DC-accuracy sizing could give (section "Sizing for
bandwidth"). Each missed stretch row stands in signoff/pending as a
``miss:zc_cdta`` row with its best figure, so CI prints it.

The four faults of the configuration are planted by patches in
tests/cases/faults/, and the run caught all four.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - feedback_over_unity_p
     - M4 of the P cell doubled to 4 units (a copy of the cell,
       input_cell_fb.sch)
     - re_zin_p
   * - feedback_over_unity_n
     - the same on the N cell
     - re_zin_n
   * - output_mirror_width
     - an eleventh unit in the Z source of the P path (10 % wider)
     - gain_p
   * - swapped_x_outputs
     - XP and XN of the transconductor swapped at the amplifier's ports
     - ``make test-gm`` (tests/test_transconductor.py), because only the
       stretch row gm_tuning reads the sign and signoff judges no fault on
       a stretch row

Corners, crossings and mismatch outside CI
------------------------------------------

``make corners`` runs all five benches through ``signoff sim`` over the full
grid that the specification allows (tt, ss, ff, sf and fs at -40, 27 and 85 C
and at 1.62, 1.8 and 1.98 V) and judges every figure against its row. On
commit 3b77f44 (``make corners JOBS=3``, 291 s, with only documents changed
beside it) no binding row missed, with the bandwidth counted against the 1 pF
source's current. The least bandwidth off the 12 corners is 2.723 MHz on P at
fs, 85 C, 1.62 V, still above the 2.6 MHz target, rin reaches 8.702 kohm at
ff, 27 C, 1.62 V, and the least real part of Zin is 2203 ohm at ss, 85 C,
1.98 V. Peaking holds at every point (at most 2.848 dB at ss, 85 C, 1.98 V) and so
do the X offsets (at most 0.7375 nA). The phase of Zin misses at 39 of the 45
points on P (worst 71.04 degrees at ss, 85 C, 1.98 V) and rin over the input
range at every point (worst 13.87 kohm at ff, 27 C, 1.62 V).

``make crossings`` runs the same benches at the crossing corners, slow and
cold and fast and hot at low supply, each with the passives low and high, and
the two rc corners opposite to those of the configuration. On commit 3b77f44
(``make crossings JOBS=3``, 40 s) no binding row missed, with the bandwidth
counted against the 1 pF source's current, and every figure repeats that of
the transistor corner, because the amplifier holds no resistor or MIM
capacitor yet. No corner was added to the configuration.

``make mc RUNS=n SEED=s`` runs the benches of the sample rows at tt with n
samples and prints each figure's mean, sigma and worst sample. With 200
samples of seed 2 (``make mc RUNS=200 SEED=2 JOBS=2`` on commit d624e93,
1293 s) no binding row missed, and the least real part of Zin was 3363 ohm
on P and 3380 ohm on N. The gain stayed in its band in every sample (sigma
1.596 % on P, 0.9566 to 1.042, and 1.145 % on N, 0.9711 to 1.033), rin went
over 10 kohm in one sample on P (10.13 kohm), and the Z offset was 26.25 nA
sigma. The bandwidth, which no sample row holds, fell to 2.491 MHz on P and
2.818 MHz on N in the worst samples at tt. The P path's worst sample is
under the 2.6 MHz target. Both worst samples are counted against the 1 pF
source's current, while as Iz / Ip the P path misses the row at tt with
-0.35 uA into P even without mismatch (section Sign-off), and the extracted
layout must be judged with that in mind.

The generated tables are in doc/study, under the titles "ZC-CDTA over the full
corner grid", "ZC-CDTA at the crossing corners" and "ZC-CDTA mismatch
samples".

CI time
-------

CI runs both configurations side by side after pytest and the layout check.
A clean clone of commit 0f7a3b9, run as ``.ci/run`` with an empty HOME on two
cores (``taskset -c 0,1``), took 770 s in all, of which pytest took 371 s and
the two sign-off runs 108 s (primitives) and 383 s (zc_cdta, now with the
input cell's layout). That is under a quarter of the 60 minutes allowed. A
clean clone of commit 1bb6f15 took 1030 s in the same way, and one of commit
1c45015 of release 2 took 693 s. Those commits have not been timed again on
the machine of the latest run, so the differences are not read as changes
of the design's cost.
