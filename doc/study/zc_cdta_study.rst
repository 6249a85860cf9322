Amplifier study of the ZC-CDTA
==============================

The study runs the schematic netlist of the current differencing part (build/netlists/zc_cdta.spice)
at the 12 corners of the specification. At each corner one ngspice deck takes an operating point
with no DC input and with -0.35 and +0.35 uA into P and into N, and the gain bench of the sign-off
(benches/gain.sp) runs unchanged beside it. IREF and IB are 0.5 uA from VDD, and Z and ZC are held at
VCM = VDD / 2. The schematic carries no wiring, so the two rc corners repeat their base corners.

Run it with ``make study-amp`` (``JOBS=n`` for at most 4 parallel ngspice runs). It writes the tables
below and exits with 1 when anything misses its limit.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - zc_cdta_currents.rst
     - branch currents at every corner and the supply budget with the transconductor counted
   * - zc_cdta_headroom.rst
     - headroom of every stacked branch at every corner and DC input, with the least of each
   * - zc_cdta_poles.rst
     - node gm, capacitance and pole, the hand model against the gain bench, and the copy nodes at -0.35 uA
   * - zc_cdta_benches.rst
     - one timed run of the zin, gain and zout benches at tt
   * - zc_cdta_misses.rst
     - every entry short of its limit

Limits
------

.. list-table::
   :header-rows: 1

   * - entry
     - limit
   * - supply margin, 12 uA less the VDD current and 1.5 uA (the transconductor's 2 uA less its IB input, which the VDD current holds)
     - 0.5 uA or more at every corner
   * - VDD - VX, the VSD of the I1 source
     - 4 kT/q + 30 mV at the corner's temperature
   * - VDS - VDSAT of every other stacked device
     - 0 V or more, least over the units of a row
   * - VDD - VSG(fold), the voltage of F
     - 0.3 V or more at ss_cold_low
   * - capacitance of YP, YN and F at -0.35 uA
     - gm / (2 pi 5 MHz) or less
   * - bandwidth of each path from gain.sp
     - 3 MHz or more, the target before extraction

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

Results
-------

The figures below come from ``make study-amp`` at commit b492c3b (wall time 95 s with 4 workers), which
found no miss.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - where
   * - least supply margin
     - 0.7276 uA
     - sf_hot_high
   * - least VDD - VX
     - 0.1314 V against 0.1104 V
     - fs_cold_low, +0.35 uA
   * - least VDS - VDSAT of a lower device (fold feed, M4, M3, Z sink)
     - 45 to 47 mV
     - fs_cold_low, +0.35 uA
   * - least VDS - VDSAT of a cascode device
     - 0.2031 V (Y sink cascode)
     - sf_hot_high, -0.35 uA
   * - VDD - VSG(fold)
     - 0.4891 V at least
     - ss_cold_low
   * - least simulated bandwidth
     - 3.434 MHz (P), 3.494 MHz (N)
     - ss_hot_low, -0.35 uA
   * - hand model over simulation
     - 0.9872 to 1.001
     - every corner, path and DC input
   * - least margin of a copy node to its 5 MHz pole
     - 37.47 fF (F carries 250.8 fF against 288.2 fF)
     - ss_hot_low, -0.35 uA

An earlier run on commit c4f216d found the Y sink a few mV out of saturation at three corners and the
lower devices of the low-voltage cascodes within 7 to 9 mV of it. The Y-sink cascodes were widened from
W = 1 to W = 2 um and the VCN stack's lower device lengthened from L = 8 to L = 16 um, which gave the
figures above.
