Layout primitives
=================

Every HIBLIP generator draws one cell with ``klayout.db`` and returns it
together with its SPICE subcircuit and a row description. Nothing is written
until ``write(outdir)`` is called, which puts ``gds/NAME.gds`` and
``gds/NAME.rows.json`` in ``outdir`` and the subcircuit in
``spice/NAME.spice``. Sizes are given in um and must lie on the 5 nm grid.
Every port is labelled on metal in the top cell, so the layout can be checked
and extracted on its own.

The MOS row
-----------

All transistors of a primitive sit in one row of vertical gates on one strip
of diffusion. Gates come in pairs around a shared drain, with the sources on
the outside, so neighbouring pairs share a source and every drain belongs to
exactly one device. A full dummy gate closes each end of the row. Its gate,
source and drain are tied to the source rail, so the end devices see the same
poly and diffusion surroundings as the inner ones, and LVS drops the dummies as
shorted devices.

The contacted pitch is L + 0.29 um. The gates are joined above the diffusion
by a poly bar that is contacted at every inner source position and strapped on
met2 (port G). Each drain column runs up on met1 to a met2 strap of its own
device (ports D0, D1 and so on), stacked above the gate strap. The source
columns run down on met1 to a source strap below the row. The dummy gates are
contacted from below through a small poly head that is tied on li1 to the
outer source columns.

Because the drains are shared by gate pairs, a device must have an even
number of gates. When the ratio times the number of fingers is odd for any
device, every finger is drawn as two gates of half the width. The total width
of each device is unchanged, and the subcircuit lists the gates as drawn.

Current mirror
--------------

.. code-block:: python

   from hiblip import mirror

   cell = mirror("nfet_01v8", ratio=[1, 4], w=2, l=1, fingers=1, pattern="ABBA")
   cell.write("build")

``ratio`` lists the unit devices of each mirror device (the first is normally
the diode), and ``w``, ``l`` and ``fingers`` give the unit device. The row
pattern is either ``ABAB``, which spreads the gate pairs of every device evenly
along the row, or ``ABBA``, which makes the order read the same from both ends
so that all devices share one centroid. ABBA needs an even number of gate pairs
in every device but one. The example gives the row ``dBBBBAABBBBd``, with
``d`` for a dummy.

.. list-table::
   :header-rows: 1

   * - Port
     - NMOS mirror
     - PMOS mirror
   * - D0 to Dn
     - drain of each device, on met2
     - drain of each device, on met2
   * - G
     - common gate, on met2
     - common gate, on met2
   * - S
     - source rail and p-tap ring, on met1
     - source rail, on met1
   * - B
     - (the ring is S)
     - n-tap ring and n-well, on met1

The diode connection is made outside the cell, by tying D0 to G. An NMOS
mirror sits in a p-tap ring that is joined to its source strap. A PMOS mirror
sits in an n-well that reaches 0.18 um past its n-tap ring, and its bulk B is
a port of its own. The ring lies 0.5 um outside everything else in the cell
and is 0.29 um wide unless ``ring`` gives another width.

The cell is named from its parameters, for example
``mirror_n_w2_l1_f1_r1_4_abba``. The row description records the device, the
sizes, the pattern, the gate order of every row and the inner and outer box of
every ring, so that a test, and later the layout check, can read them back.

Guard rings
-----------

.. code-block:: python

   from hiblip import mirror, nwell_ring, ptap_ring

   alone = ptap_ring(5, 5)
   guarded = nwell_ring(8.2, 7.2, ring=0.5,
                        around=mirror("nfet_01v8", [1, 1], 2, 0.5, fingers=2))

A ring is one closed loop of tap, licon, li1, mcon and met1 around an opening
of ``width`` by ``height`` um, labelled RING. With ``around`` the ring is drawn
centred on a generated cell, which is copied into the new cell, and the ports
of that cell come first. The opening must hold the enclosed cell with 0.5 um
to spare on every side. Left out, the width and height are fitted to the cell.
``ptap_ring`` draws a p-tap ring in the substrate. ``nwell_ring`` draws an
n-tap ring in an n-well, which fills the opening when the ring stands alone
and follows the ring as a loop at least 0.84 um wide when it guards another
cell, so that an NMOS circuit inside stays out of the well.

Differential pair
-----------------

.. code-block:: python

   from hiblip.pair import diff_pair

   one_row = diff_pair("nfet_01v8", w=4, l=2, fingers=4, pattern="ABBA")
   two_rows = diff_pair("pfet_01v8", w=2, l=0.5, fingers=4, pattern="ABBA/BAAB")

``w`` and ``fingers`` are given per side. With ``ABBA`` both devices share one
row whose order reads the same from both ends (``dAABBBBAAd`` for the first
example). With ``ABBA/BAAB`` the gates are split over two rows that face each
other, the lower row holding the complement of the upper one and sitting one
terminal to the right, so the two devices share one centroid in both x and y.
The gate pairs need an even count a side, so one or three fingers are drawn as
four gates a finger and two fingers as two, with the total width kept.

Each gate pair of a pair has its own poly bar over its drain, contacted on the
drain's axis and strapped on met2 above the row (GA and GB). The drains run
down to met2 straps below the row (DA and DB), and the sources run up to a met1
strap above everything (S). Every gate column and every drain column crosses
all the straps of its kind, so A and B see the same wire length, the same
crossings and the same number of cuts. In the two-row form the facing rows
share the drain straps, GA and GB join the two rows on met1 at the left and
the right, and S joins them outside both. The ring (B) is a p-tap ring for an
NMOS pair and an n-tap ring in n-well for a PMOS pair.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - DA, DB
     - drains, on met2
   * - GA, GB
     - gates, on met2
   * - S
     - common source, on met1
   * - B
     - ring and bulk, on met1

Cascode stack
-------------

.. code-block:: python

   from hiblip.cascode import cascode

   stack = cascode("nfet_01v8", w_lower=1, l_lower=2, fingers_lower=2,
                   w_upper=1, l_upper=1, fingers_upper=2)

The lower device (source S, gate G_LOWER) and the upper device (gate G_UPPER,
drain D) sit in two rows, each with its own dummies, and the rows are centred
on each other. The source strap of the upper row lies on the drain strap of the
lower row, which forms the inner node. Ports are D, G_UPPER, G_LOWER, S and B,
with B on the ring as for the pair.

Layout check
------------

``python -m hiblip.check GDS ...`` (``make layout-check`` over the sweep) reads
each GDS with the row description beside it and reports what R-C extraction
cannot see. A row whose outermost gate is not a full dummy gets a "missing
dummy" line naming the row and the end. A full dummy has the L and W of its
neighbour, crosses the whole diffusion, carries no other gate on its poly and
has its gate, source and drain on the row's source net, which the check traces
through licon, li1, mcon, met1, via and met2. A gate that no closed ring of
its type encloses gets a "missing guard ring" line. An NMOS gate needs a
closed p-tap ring outside n-well, and a PMOS gate a closed n-tap ring in
n-well. A row description that does not match the layout in rows or gates is
also a finding. A missing GDS or description, a garbled description or an
unreadable GDS stops the check with exit code 2, and a finding gives exit code
1.

The check has three known limits. It takes the row's source net to be the net
that holds the most diffusion terminals, which is true of every row drawn
here. It follows nets only up to met2, so a dummy tied above met2 reads as
missing. A ring is judged from its tap, implant and well, so a break in its
licon, li1 or met1 is not seen.

The faults missing_guard_ring and missing_dummy of the sign-off configuration
plant a pair without its ring and a cascode whose upper row has lost its
dummies, rebuild the sweep and expect ``make layout-check`` to print those
words.

Bad parameters
--------------

Every generator checks its parameters before it draws, and raises
``hiblip.ParameterError`` with the parameter's name and the limit. The
checks are the kit's minimum W (0.42 um) and L (0.15 um) for nfet_01v8 and
pfet_01v8, sizes off the grid, fewer than one finger, a ratio list with fewer
than two entries or with entries that are not whole numbers of at least 1, a
pattern other than ABAB and ABBA, an ABBA pattern that cannot be made
symmetric, a ring narrower than 0.29 um, and an opening smaller than the
enclosed cell. A device that the kit does not have and a kit other than
sky130A are refused as well. ``python -m hiblip.build`` generates every cell of
a sweep before it writes any file.

The sweep and the mirror bench
------------------------------

cells/sweep.toml lists the sizes that CI builds and signs off: NMOS and PMOS
mirrors at L = 0.5, 1 and 4 um with ratios 1:1 and 1:4 and one to four
fingers, a precision 1:1 NMOS mirror at W = 3 um, L = 12 um and four fingers,
three differential pairs (an NMOS pair in one row, a PMOS and an NMOS pair in
two rows), three cascode stacks (two NMOS, one PMOS, with lower L from 2 to
4 um), and the two rings of the example around a PMOS and an NMOS mirror.

benches/mirror.sp is written from the sweep by ``make bench``. For each
mirror the diode takes 1 uA per unit device, and every output drain is held
at the diode's voltage by a voltage-controlled source and read through a 0 V
source. It prints ``ratio_err_pct`` (the magnitude of the ratio error) for
every output, ``dev_pct_mN_dK`` (the signed error) for every output, and
``ratio_dev_pct`` once a run for the precision mirror, which the Monte Carlo
stretch row takes. A test runs the bench on one mirror with the output drain
0.3 V above the diode and compares it with a second deck that sets the drain
from a plain voltage source. The bench then reads +4.9 %, where gds times
0.3 V over the output current gives +5.2 %, and a swapped input and output
would show the opposite sign.

benches/pair.sp holds every pair with both gates at one bias and both drains
at the same voltage, each drain read through its own 0 V source, and a bench
tail source of 2 uA, 1 uA a side. A differential input is swept from -1 mV to
+1 mV. The bench prints ``imbalance_pct`` (the magnitude of the difference of
the drain currents over their mean, at zero input) and ``offset_mv_pN``, the
signed input offset: the current difference at zero input over its slope
across the sweep. It prints ``offset_mv`` once a run for the NMOS pair of
W = 4 um and L = 2 um, the largest NMOS pair of the sweep. A test plants a
2 mV source in series with one gate and reads -2.00 mV back, so a factor of
two or a swapped sense would show.

benches/cascode.sp feeds each stack 1 uA from a diode replica of the lower
device, sets the upper gate 0.2 V above the replica's drain, holds the drain
at half the supply and prints ``rout_mohm`` from an AC current at 1 Hz. A test
reads gm and gds of both devices at the operating point of one stack and
compares the bench with gm2 ro2 ro1: 402.1 Mohm from the bench against
402.1 Mohm by hand.

Sign-off figures
----------------

The figures below come from ``signoff run signoff/primitives.toml`` on the
generators and sweep of commit 0e29561, which ended in SIGNOFF OPEN with DRC,
LVS and extraction passing for all fifteen cells and both faults caught. The
MIM row is open because that generator is not built yet. The per-cell sigma
of the mirrors comes from ``signoff sim signoff/primitives.toml mirror`` on
the build of commit 0b80a5d.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - mirror_ratio, at tt, ss_cold_low and ff_hot_high
     - at most 1 %
     - at most 1e-9 % (worst at ss_cold_low)
   * - pair_balance, at tt, ss_cold_low and ff_hot_high
     - at most 1 %
     - at most 3e-9 % (worst at ff_hot_high)
   * - cascode_rout, at tt, ss_cold_low and ff_hot_high
     - at least 100 Mohm
     - at least 385 Mohm (cascode_n_w1_l2_f2_w1_l1_f2 at ff_hot_high)
   * - mirror_ratio_sigma (stretch), 40 samples at tt
     - at most 1 %
     - 0.80 % on the precision mirror
   * - pair_offset_sigma (stretch), 40 samples at tt
     - at most 2 mV
     - 1.05 mV on pair_n_w4_l2_f4_abba

With equal drain voltages the mirrors copy exactly at every corner, and their
error is set by mismatch alone. At 1 uA per unit device the small sweep mirrors
run in weak inversion and match poorly, which a designer should size for:

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Sigma of the signed error, 40 samples at tt
   * - mirror_n_w2_l0p5_f2_r1_1_abab
     - 43.5
     - 10.3 %
   * - mirror_n_w2_l1_f1_r1_4_abba
     - 91.3
     - 5.45 %
   * - mirror_n_w1_l4_f4_r1_1_abba
     - 231.6
     - 2.59 %
   * - mirror_p_w2_l0p5_f2_r1_4_abab
     - 74.5
     - 7.93 %
   * - mirror_p_w2_l1_f3_r1_1_abab
     - 107.3
     - 6.27 %
   * - mirror_p_w1_l4_f1_r1_4_abba
     - 255.0
     - 1.77 %
   * - mirror_n_w3_l12_f4_r1_1_abba
     - 891.3
     - 0.80 %
   * - mirror_p_w2_l0p5_f2_r1_4_abab_ptap
     - 115.2
     - 7.39 %
   * - mirror_n_w2_l0p5_f2_r1_1_abab_nwell
     - 81.8
     - 7.89 %

The two ringed cells hold the same mirrors as the fourth and first rows. Each
instance draws its own mismatch, and a sigma from 40 samples is only known to
about 11 %, which covers most of the difference.

The pairs and cascodes of the same run:

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Figure at tt / ss_cold_low / ff_hot_high
   * - pair_n_w4_l2_f4_abba
     - 235.9
     - offset sigma 1.05 mV (40 samples at tt)
   * - pair_p_w2_l0p5_f4_abba_baab
     - 116.7
     - offset sigma 3.78 mV (40 samples at tt, from ``signoff sim``)
   * - pair_n_w1_l4_f2_abba_baab
     - 307.9
     - offset sigma 2.15 mV (40 samples at tt, from ``signoff sim``)
   * - cascode_n_w1_l2_f2_w1_l1_f2
     - 82.7
     - rout 402 / 404 / 385 Mohm
   * - cascode_p_w2_l2_f2_w2_l0p5_f2
     - 108.0
     - rout 1905 / 1679 / 2408 Mohm
   * - cascode_n_w2_l4_f1_w1_l0p5_f3
     - 130.3
     - rout 828 / 674 / 962 Mohm

The PMOS pair at L = 0.5 um misses the 2 mV of the stretch row, as a small
pair at 1 uA a side in weak inversion must. The stretch row is judged on the
largest NMOS pair of the sweep.
