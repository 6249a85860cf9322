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
M3 share one drain voltage of 0.12 to 0.2 V set by VCN (the M3 drain column
of the input-cell study, ``make study JOBS=4`` on commit b492c3b), so the
copies match M3 at every corner without the 0.55 V mismatch of drain voltages (DR11) that an uncascoded
copy feeding the fold would see. The fold diode and its copies are cascoded
from VCP in the same way. All biases come from the 0.5 uA at IREF through
mirrors, so the supply current follows IREF and hardly moves with process.

The transconductor is an NMOS pair with Z and VCM on its gates and its tail
copied 1:1 from the current fed into IB. PMOS diodes load the two drains, and
PMOS copies of them with NMOS mirrors form the two outputs, so that
XP = I5 - I6 = +gm (VZ - VCM) and XN = I6 - I5 = -gm (VZ - VCM), each read as
the current out of the pin.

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
peaked by 5 to 10 dB in our sizing runs. Four
NMOS capacitors of W = L = 4 um on W slow the W pole on purpose, which moves
the resonance into the region where the loop has given up and damps it to
at most 2.474 dB on the P path and 2.559 dB on the N path, both at
ss_cold_low. That costs bandwidth, and both paths still reach 3.301 MHz at
the worst corner before extraction (``signoff run signoff/zc_cdta.toml`` on
commit e82cd07).

With three capacitors the N path peaked 3.071 dB at ss_cold_low, just over
the 3 dB of its stretch row, and the paths reached 3.434 and 3.494 MHz
(same command on commit 8a87eec). We tried three, four, five and six
capacitors with ``signoff sim signoff/zc_cdta.toml gain zin`` at the 12
corners. The least bandwidth of the P path fell from 3.434 to 3.301, 3.211
and 3.148 MHz, the N path's peaking from 3.071 to 2.559, 2.182 and 1.907 dB,
and the largest phase of Zin (stretch rows zin_phase_p and zin_phase_n, at
most 60 degrees) from 64.03 to 62.90, 62.05 and 61.41 degrees on P, all at
ss_hot_low. Four capacitors meet the peaking row and keep the most
bandwidth. The phase row stays out of reach this way, because each
capacitor buys less than a degree for about 90 kHz of bandwidth. Those
trials ran in a scratch worktree and are not kept, except the four-capacitor
case, which is the design.

The fold runs at the M3 current and is built from PMOS units of W = 1,
L = 2 um. With L = 1 um the fold pole was higher, but the P path's gain
sigma over mismatch was near 4.5 % in our sizing runs, against about 3.6 %
with L = 2 um, and the P path stays as fast as the N path.

The Y sink returns 0.875 of the 1.875 uA of I1, so I3 is 0.53 of I1, just
above the least ratio of one half. A larger I3 would lower the DC error at Z,
which comes from the I1 sources against the Y sinks and from the copies, but
with I1 fixed, each extra 0.1 uA of I3 adds 0.1 uA to each of the fold, Z
and ZC branches (the Z and ZC sources and sinks carry the same current), and
the budget leaves 0.7347 uA. The offset at Z is 71.71 nA
sigma in 40 samples at tt (``signoff run signoff/zc_cdta.toml`` on commit
e82cd07), against the 10 nA of the stretch row, and the biquad must live with
it (DR13, DR18).

Beyond the input range the loop gain keeps rising. At +0.75 uA, the far end
of the biquad's overload, the real part of Zin turns negative at ss_hot_low
(-114.1 ohm, ``make study JOBS=4`` on commit e288f9a), so an input driven that
hard by a source of low impedance could ring. The biquad's overload bench
(DR28) will judge what that does to recovery.

The sizing runs were made with a scratch deck of the same circuit over the
12 corners and 20 to 40 samples at tt, which is not in the repository, so
their figures above were not rerun. Every other figure in this document
names the run that made it.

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
capacitance of X, W, Y and the fold node, and it sets a hand model of each
path beside the bandwidth of the gain bench. With the transconductor drawn,
it also reads XGM's branches, headroom and gm. The hand model is the nodal
matrix of X, W, Y (and F on the P path) built from the operating-point gm,
gds and capacitances of every device, with nothing fitted, and it comes within
1.6 % of the gain bench at every corner, path and DC input. "Amplifier study of the ZC-CDTA"
describes the model and its limits, and the run on commit e288f9a found no
miss.

The supply budget below is the simulated current from VDD at every corner,
with IREF and IB at 0.5 uA each fed from VDD, so it holds both sources and
the transconductor. The transconductor draws 1.908 to 1.993 uA of it, close
to the 4 IB of the plan. The least margin to the 12 uA of the supply row is
0.7347 uA at sf_hot_high (``make study-amp JOBS=2`` on commit e288f9a),
above the 0.5 uA that the plan asks. The supply bench reads the same
11.27 uA there (``signoff run signoff/zc_cdta.toml`` on commit e82cd07), and
the full grid finds no higher current (11.27 uA at sf, 85 C, 1.98 V).

.. include:: study/zc_cdta_currents.rst

Every lower device of a low-voltage cascode keeps at least 45 mV beyond its
saturation voltage, and the I1 source keeps 0.1314 V against the 0.1104 V it
needs at fs_cold_low with +0.35 uA into the cell (same run).

.. include:: study/zc_cdta_headroom.rst

The slowest node is the fold F at -0.35 uA, where it carries 0.65 uA. It holds
250.8 fF against the 288.2 fF that a 5 MHz pole allows at ss_hot_low, so the
fold runs at the M3 current with no overdrive (same run).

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
   * - transconductor
     - IB diode, tail
     - 4 NMOS each, W = 2, L = 4
     - IB each
   * - transconductor
     - pair M5 (gate Z), M6 (gate VCM)
     - 4 NMOS each, W = 4, L = 1
     - IB / 2 each
   * - transconductor
     - PMOS diodes MD5, MD6 and copies MXP, MXN, MK5, MK6
     - 2 PMOS each, W = 4, L = 2
     - IB / 2 each
   * - transconductor
     - NMOS diodes MN5, MN6 and sinks MSP (XP), MSN (XN)
     - 2 NMOS each, W = 1, L = 16
     - IB / 2 each

Benches
-------

The five benches are plain ngspice decks that print one figure a line.
signoff/zc_cdta.toml runs them at the 12 corners of the specification and
the first three also in 40 mismatch samples at tt. In every bench IREF and IB
are 0.5 uA fed from VDD, Z and ZC are held at VCM = VDD / 2 and XP and XN at
VDD - 0.2 V, unless the table says otherwise.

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
       -3 dB crossing relative to 1 kHz), ``peak_p_db``, ``peak_n_db``
   * - benches/zout.sp
     - P and N open, 1 V AC on Z, then XP, then XN
     - ``rout_z_mohm`` and ``rout_x_mohm`` (1 kHz, printed once for XP and
       once for XN, so that both are judged), ``iz_dc_na``
   * - benches/gm.sp
     - P and N open, 1 V AC on Z against VCM, IB at 0.5 and then 0.0625 uA,
       then a ramp of Z from VCM - 0.2 V to VCM + 0.2 V at 1 mV/us
     - ``gm_xp_us``, ``gm_xn_us``, ``gm_xp_low_us``, ``gm_xn_low_us`` (real
       part at 1 kHz, XN with its sign turned), ``tuning_ratio``,
       ``ixp_dc_na``, ``ixn_dc_na``, ``linear_mv``, ``xp_span_ua``,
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

``signoff run signoff/zc_cdta.toml`` on commit e82cd07 ended in SIGNOFF OPEN
after 119 s on six cores. Every binding row is met on the schematic at all
12 corners and, for the Monte Carlo rows, in all 40 samples. The binding rows
stay open in signoff/pending because they are judged on the extracted
layout, which comes with release 3. ``make test`` runs this configuration
beside the primitives', and CI fails when either fails.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst of 12 corners
     - Status
   * - supply_current
     - at most 12 uA
     - 11.27 uA (sf_hot_high)
     - met on the schematic, waits for the layout
   * - rin_p, rin_n
     - at most 10 kohm
     - 8.259 kohm (ff_cold_high_rc_low)
     - met on the schematic, waits for the layout
   * - re_zin_p, re_zin_n
     - above 0
     - 2364 ohm (ss_hot_low, +0.35 uA)
     - met on the schematic, waits for the layout
   * - re_zin_p_mc, re_zin_n_mc
     - above 0 in 40 samples
     - 2495 and 2016 ohm
     - met on the schematic, waits for the layout
   * - gain_p
     - 0.95 to 1.05
     - 0.9942 (fs_cold_low) to 1.001
     - met on the schematic, waits for the layout
   * - gain_n
     - 0.95 to 1.05
     - 0.9969 (fs_cold_low) to 1.001
     - met on the schematic, waits for the layout
   * - rout_z
     - at least 2 Mohm
     - 184.4 Mohm (ss_cold_low)
     - met on the schematic, waits for the layout
   * - bw_p, bw_n
     - at least 2 MHz (3 MHz before extraction)
     - 3.301 and 3.374 MHz (ss_hot_low)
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
     - 6.876 (ff_cold_high)
     - met
   * - rout_x
     - at least 2 Mohm
     - 26.47 Mohm (ff_hot_high)
     - met
   * - copy_zc
     - 0.95 to 1.05
     - 1.000
     - met
   * - peaking_p, peaking_n
     - at most 3 dB
     - 2.474 and 2.559 dB (ss_cold_low)
     - met
   * - zin_phase_p, zin_phase_n
     - at most 60 deg
     - 62.90 and 63.15 deg (ss_hot_low)
     - missed, three attempts above
   * - rin_p_range, rin_n_range
     - at most 10 kohm over the three DC inputs
     - 13.63 kohm (ff_cold_high_rc_low, at -0.35 uA)
     - missed at every corner
   * - rin_p_mc, rin_n_mc
     - at most 10 kohm in 40 samples
     - 11.57 and 14.47 kohm
     - missed
   * - gain_p_mc, gain_n_mc
     - 0.95 to 1.05 in 40 samples
     - 0.9069 to 1.134 and 0.8911 to 1.075
     - missed
   * - z_offset_sigma
     - at most 10 nA
     - 71.71 nA
     - missed
   * - area
     - at most 2500 um2
     - not measured
     - no layout yet

At -0.35 uA the loop gain is lower, so rin rises to 10.7 to 13.6 kohm. The
stretch row over the input range misses at every corner, and holding it would
take T so high at +0.35 uA that the real part would no longer hold in every
sample. The mismatch rows miss because the units on Y and on the fold are
small for bandwidth. The offset at Z comes mostly from the M3 copies, as the
budget below shows, and DR13, DR18 and DR25 of the design review findings
keep it open for the biquad. The phase rows miss at ss_hot_low, and the
sizing section gives the three damping trials that narrowed them. Each
missed stretch row stands in signoff/pending as a ``miss:zc_cdta`` row with
its best figure, so CI prints it.

The offset budget of the amplifier study splits that sigma by matched
group. The two M3 mirrors give about 44 nA each, the fold 28 nA, I1 of P
against N 24 nA and the Y sinks 6 nA, and their root sum of squares of
73.13 nA agrees with the 71.71 nA of the samples (``make study-amp JOBS=3``
on commit 9f8a64c). The M3 units of W = 0.5, L = 2 um are the smallest and
run at the highest gm/ID, so more M3 area would lower the offset first, at
the cost of the Y pole. With this offset the biquad's DC point sits 78.51 mV
from VCM at 3 sigma, well past the pair's 20 mV linear range.

.. include:: study/zc_cdta_offset.rst

The 40 samples draw other numbers each time a device is added ahead of
others in the netlist. The transconductor and the fourth damping capacitor
did so, and the same kind of sizing then gives another set of samples (before
the transconductor, gain_p ran from 0.9100 to 1.097 and the offset was
71.88 nA sigma on commit ecc1861). Sample 1 of this run, with rin_n at
14.47 kohm and gain_n at 0.8911, is the N cell's worst. The 200 samples below
show the spread of the design better than any one set of 40.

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
grid that the specification allows (tt, ss, ff, sf and fs at -40, 27 and
85 C and at 1.62, 1.8 and 1.98 V) and judges every figure against its row.
On commit e82cd07 (``make corners JOBS=4``, 131 s, with only documents
changed beside it) no binding row missed at any of the 45 points. Two
binding worsts lie off the 12 corners of the configuration but well inside
their rows: rin reaches 8.909 kohm at ff, 27 C, 1.62 V, and the least real
part of Zin is 2206 ohm at ss, 85 C, 1.98 V. The stretch misses are those of
the sign-off run. The phase of Zin misses at ss and 85 C at all three
supplies (worst 63.21 degrees at 1.98 V), and rin over the input range at
every point (worst 14.22 kohm at ff, 27 C, 1.62 V). Peaking holds at every
point (at most 2.559 dB).

``make crossings`` runs the same benches at the crossing corners, slow and
cold and fast and hot at low supply, each with the passives low and high, and
the two rc corners opposite to those of the configuration. On commit e82cd07
(``make crossings JOBS=4``, 21 s, with only documents changed beside it) no
binding row missed, and every figure
repeats that of the transistor corner, because the amplifier holds no resistor
or MIM capacitor yet. Nothing had to be mended, so no corner was added to the
configuration.

``make mc RUNS=n SEED=s`` runs the benches of the sample rows at tt with n
samples and prints each figure's mean, sigma and worst sample. With 200
samples of seed 2 (``make mc RUNS=200 SEED=2 JOBS=5`` on commit e82cd07,
297 s, with only documents changed beside it) no binding row missed. The
least real part of Zin was 2134 ohm on P and 1845 ohm on N, and the stretch
rows missed as in CI. The gain left its band in 42 samples on P (sigma
0.04028, 0.9046 to 1.118) and in 28 on N (sigma 0.03521, 0.9022 to 1.109),
rin went over 10 kohm in 17 samples on P and 18 on N, and the Z offset was
67.88 nA sigma. The bandwidth, which no sample row holds, fell to 2.981 MHz
on P and 3.099 MHz on N in the worst samples at tt, under the 3 MHz kept
for wiring but above the 2 MHz of the row.

The generated tables are in doc/study, under the titles "ZC-CDTA over the full
corner grid", "ZC-CDTA at the crossing corners" and "ZC-CDTA mismatch
samples".

CI time
-------

CI runs both configurations side by side after pytest and the layout check.
A clean clone of commit 1c45015, run as ``bash .ci/run`` with an empty HOME
on two cores (``taskset -c 0,1``), took 693 s in all, of which pytest took
374 s and the two sign-off runs 68 s (primitives) and 297 s (zc_cdta). That
is about a fifth of the 60 minutes allowed. The run before the
transconductor took 540 s on commit 716cf09.
