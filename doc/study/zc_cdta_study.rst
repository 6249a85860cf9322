Amplifier study of the ZC-CDTA
==============================

The study runs the schematic netlist of the amplifier (build/netlists/zc_cdta.spice with its input
cells, bias and transconductor XGM) at the 12 corners of the specification. At each corner one ngspice
deck takes an operating point with no DC input and with -0.35 and +0.35 uA into P and into N, and two
more with P and N open and Z held 30 mV below and above VCM, where only XGM is read. The gain and gm
benches of the sign-off (benches/gain.sp and benches/gm.sp) run unchanged beside it. IREF and IB are
0.5 uA from VDD, Z and ZC are held at VCM = VDD / 2, and XP and XN at VDD - 0.2 V as in the benches.
The schematic carries no wiring, so the two rc corners repeat their base corners.

Run it with ``make study-amp`` (``JOBS=n`` for at most 4 parallel ngspice runs). It writes the tables
below and exits with 1 when anything misses its limit.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - zc_cdta_currents.rst
     - branch currents at every corner, the transconductor's among them, and the supply budget
   * - zc_cdta_headroom.rst
     - headroom of every stacked branch at every corner and DC input, with the least of each, and the
       transconductor's at ss_cold_low with Z at VCM and 30 mV either side
   * - zc_cdta_poles.rst
     - node gm, capacitance and pole, the hand model against the gain bench, and the copy nodes at -0.35 uA
   * - zc_cdta_transconductor.rst
     - the hand gm of the pair against the gm bench, the tuning ratio, linear range, output span,
       offset, and gm/ID and n of M5 at every corner
   * - zc_cdta_offset.rst
     - the offset budget of Z by matched group, by hand and in mismatch samples, and the biquad's DC point
   * - zc_cdta_benches.rst
     - one timed run of the zin, gain, zout, gm and supply benches at tt
   * - zc_cdta_misses.rst
     - every entry short of its limit

Limits
------

.. list-table::
   :header-rows: 1

   * - entry
     - limit
   * - supply margin, 12 uA (row supply_current) less the simulated VDD current, which holds IREF, IB and the transconductor
     - 0.5 uA or more at every corner
   * - VDD - VX, the VSD of the I1 source
     - 4 kT/q + 30 mV at the corner's temperature
   * - VDS - VDSAT of every other stacked device, the transconductor's also with Z 30 mV off VCM
     - 0 V or more, least over the units of a row
   * - V(T), the tail node of the transconductor
     - reported, not judged
   * - VDD - VSG(fold), the voltage of F
     - 0.3 V or more at ss_cold_low
   * - capacitance of YP, YN and F at -0.35 uA
     - gm / (2 pi 5 MHz) or less
   * - bandwidth of each path from gain.sp
     - 2.6 MHz or more, the target before extraction
   * - hand gm of the pair over gm_xp_us and over gm_xn_us from gm.sp
     - within 3 % of 1 at every corner
   * - tuning_ratio from gm.sp
     - 4 or more (stretch row gm_tuning)

VDSAT is ngspice's @m[vdsat] of the BSIM4 model. In weak inversion it sits near 2 kT/q, so a
margin of a few mV means a device at the edge of saturation rather than one safely inside it.

Hand model
----------

The hand model is the nodal admittance matrix of X, W and Y of the driven cell (and F on the P path),
together with the middle nets of every cascode on those nodes or under a device they drive. Every other
net, the supplies, the bias nets, Z and ZC, is held at AC ground. Each device contributes its gm, gds and
gmbs and its 4 x 4 capacitance matrix, which is the BSIM4 intrinsic matrix (cgg to cbb) plus the overlaps
(cgso, cgdo, cgbo) and the junctions (capbd, capbs). The 1 pF source is placed on X. The output is the
current that the devices draw from Z, and the bandwidth is the first frequency at which it falls 3 dB under
its 1 kHz value, read on a grid of 200 points a decade. Nothing in the model is fitted.

The cascode middle nets must be kept. In the low-voltage cascode the lower device runs close to the edge
of saturation, so the middle net moves against the diode node. We first held these nets at AC ground, and
a cascoded diode with four cascoded copies then read 15 % too fast against its own AC impedance. With the
middle nets in the matrix it agrees within 0.2 %.

The pole column of the node table is the simpler figure gm / (2 pi C), with gm of the device row that
drives the node and C the diagonal of the capacitance matrix. It leaves the middle nets out and reads
about 10 % slow on the same diode node (46.2 against 51.3 MHz at tt), so it serves for ranking the
nodes and the model serves for the bandwidth.

Hand model of the transconductor
--------------------------------

The transconductor's gm is set beside a hand figure from the operating point of its pair at IB = 0.5 uA
and Z at VCM. With an ideal tail the source node T follows Z by gm5 / (gs5 + gs6), where gs = gm + gmbs,
so the difference of the drain currents is gm5 2 gs6 / (gs5 + gs6) times VZ - VCM. Each figure is
summed over the four units of a side, and the PMOS and NMOS mirrors are taken to copy 1:1 to XP and XN.
The model leaves out the tail's output conductance and the mirrors' errors, and those are what the
ratio to the bench shows. tests/test_transconductor.py holds the same figure to 3 % at tt.

gm/ID of M5 and the slope factor n = ID / (gm UT) show how deep the pair sits in weak inversion,
where gm/ID approaches 1 / (n UT).

Offset budget
-------------

The DC current out of Z with P and N open is the copy of the P cell's M3 current through the fold less
the copy of the N cell's M3 current. Five matched groups set its spread, each a pair of sides whose
threshold difference turns into current at Z:

.. list-table::
   :header-rows: 1

   * - group
     - side A
     - side B
     - current
   * - M3 of P into the fold
     - xcp.xm3 (diode)
     - xmfn (fold feed)
     - M3
   * - M3 of N into the Z sink
     - xcn.xm3 (diode)
     - xmzn
     - M3
   * - fold diode into the Z source
     - xmf (diode)
     - xmzp
     - fold
   * - I1 of P against N
     - xcp.xmi1
     - xcn.xmi1
     - I1
   * - Y sinks
     - xcp.xmsy
     - xcn.xmsy
     - Y sink

The table GROUPS in study/offset.py holds these rows, so new unit counts or sizes need no change of
code. The hand sigma of a group is I (gm/ID) sqrt(sigma_A^2 + sigma_B^2), with I and gm/ID from the
operating point at tt of the side whose current reaches Z, times the ratio of any mirror between that
side and Z. sigma(Vth) of a part is read from the kit's continuous models when the study runs, as the
NMOS constant of 3.356 mV um times its size factor over sqrt(W L), and the PMOS constant of 5.856 mV um
over sqrt(W L) with no size factor. A side averages the thresholds of its units by area, and cascodes
are left out because their thresholds hardly move the current. On a side of series stacks we solve the
small-signal chain of each unit from every part's gm, gds and gmbs, with the top drain and the bottom
source held, so gm/ID is that of the whole chain and each part weighs by its own sensitivity dI/dVth,
which is lower in the triode parts near the source than in the top part.

Each group is also simulated alone. The study writes a scratch copy of the netlist under build/ in
which every subcircuit instance has its own copy and every device outside the group carries
mult = 10^12. The kit reads mult only in its mismatch term, sigma / sqrt(l w mult), so the circuit is
unchanged and only the group's thresholds move. An op of the zout bench's circuit then runs at tt_mm
for seeds 1 to 40, one run and folder each, and the same seeds with every device varying give the Monte
Carlo sigma of zout.iz_dc_na. tests/test_offset.py holds the hand sigma of a plain NMOS mirror to 25 %
of 100 simulated copies, which it meets within 0.1 %.

The study also predicts the biquad's DC point from these figures as
3 sigma of V2 - VCM = (3 sqrt(2) sigma_Z + IXP + IXN) / 4.4 uS, with sigma_Z the Monte Carlo sigma
and IXP and IXN the largest magnitudes of the zero-input currents of XP and XN from the gm bench over the corners run. It is set
beside the pair's linear range of about 20 mV.

On commit e3a4b72 (``make study-amp JOBS=4``) the hand sum is 31.58 nA against 25.53 nA in the samples
with every device varying, which is the sigma that the sign-off reads for z_offset_sigma. By hand the
two M3 mirrors give 16.85 and 16.86 nA, the fold 15.54 nA, I1 of P against N 12.16 nA and the Y sinks
6.29 nA, and each group simulated alone agrees within 10 % (17.71, 15.95, 16.56, 11.11 and 5.89 nA).
The groups alone add up to 31.62 nA. Over these 40 seeds the draws of M3 of P and of the fold correlate
at -0.44, and summing the groups' deviations seed by seed gives 25.92 nA, but 200 samples of seed 2 read
26.25 nA as well (``make mc RUNS=200 SEED=2`` on commit d624e93), which a chance of 40 seeds does not
explain. The full Monte Carlo reads below the root sum of its groups for a cause not found, so the hand
sum of 31.58 nA is the figure to plan the biquad with. Taking gm of the drain-side part alone instead of
the chain's read the stacked groups 16 to 58 % high. The 240 runs of the budget take about 500 s with 4 workers.
With sigma_Z = 25.53 nA and XP and XN at 0.659 nA each, the biquad's DC point is 3 sigma = 24.92 mV
from VCM, just past the 20 mV linear range.

Results
-------

The figures below come from ``make study-amp JOBS=4`` at commit e3a4b72 (wall time 491 s with 4
workers). The run lists 36 misses, every one of them a copy node over the capacitance that a 5 MHz
pole allows at -0.35 uA. The DC-accuracy sizing chose those units for the Z offset, and the misses
stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - where
   * - least supply margin
     - 0.6371 uA (VDD 11.36 uA, of which XGM 2.125 uA)
     - sf_hot_high
   * - least VDD - VX
     - 0.1308 V against 0.1104 V
     - fs_cold_low, +0.35 uA
   * - least VDS - VDSAT of a lower device (fold feed, M4, M3, Z sink)
     - 66.8 to 69.1 mV
     - fs_cold_low, +0.35 uA
   * - least VDS - VDSAT of a cascode device
     - 0.1600 V (M4 cascode)
     - sf_cold_low, -0.35 uA
   * - VDD - VSG(fold)
     - 0.4444 V at least
     - ss_cold_low
   * - least VDS - VDSAT in XGM
     - 64.3 mV (K feeds), 0.1389 V (tail)
     - fs_cold_low, Z 30 mV off VCM
   * - XGM at ss_cold_low, Z at VCM
     - tail 0.1580 V, M5 and M6 0.2505 V, PMOS diodes 0.1307 V, XP and XN sources 0.1467 V, K feeds
       0.1291 V, NMOS diodes 0.1651 V, sinks 0.1685 V, V(T) 0.2069 V
     - ss, -40 C, 1.62 V
   * - least simulated bandwidth
     - 2.733 MHz (P), 2.949 MHz (N)
     - ss_hot_low, -0.35 uA
   * - hand model over simulation
     - 1.020 to 1.056
     - every corner, path and DC input
   * - gm from gm.sp at IB = 0.5 uA
     - 6.569 to 9.289 uS
     - ss_hot_low to ff_cold_high
   * - hand gm over gm.sp
     - 1.008 to 1.014
     - ff_cold_high (XP) to sf_cold_low (XN)
   * - least tuning ratio
     - 6.942
     - ff_cold_high

The hand gm reads 0.8 to 1.4 % above the bench at every corner, a bias rather than scatter. The study
holds XP and XN at VDD - 0.2 V, while the gm and zout benches hold them at the level of the open N
input, so the transconductor's headroom here is read at another X level than its offsets. The hand
model of the bandwidth reads 2.0 to 5.6 % high, against 1.6 % in release 2, and we have not traced
which node the difference comes from.

