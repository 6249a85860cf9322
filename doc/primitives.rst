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
number of gates, and the gate pair (one slot) is the unit that the patterns
place. When the counts do not allow that, every finger is drawn as two or four
gates of a half or a quarter of the width. The total width of each device is
unchanged, and the subcircuit lists the gates as drawn. A split gate must
still meet the kit's minimum W of 0.42 um and lie on the 5 nm grid, which sets
the least W and its step that users meet first:

.. list-table::
   :header-rows: 1

   * - When
     - Gates a finger
     - Least W (um)
     - W a multiple of (um)
   * - mirror or cascode with an odd gate count in a device (ratio times fingers)
     - 2
     - 0.84
     - 0.01
   * - ABAB mirror whose devices would not interleave otherwise (1:1 with
       one or two fingers, for example)
     - 2 or 4
     - 0.84 or 1.68
     - 0.01 or 0.02
   * - differential pair with an even number of fingers a side that is not
       a multiple of 4
     - 2
     - 0.84
     - 0.01
   * - differential pair with an odd number of fingers a side
     - 4
     - 1.68
     - 0.02

A pair or cascode size that breaks either rule is refused with one message
that gives both, for example ``w: these finger counts are drawn as 4 gates a
finger, so W must be a multiple of 0.02 um and at least 1.68 um, got
1.01 um``. A mirror of such a size is drawn with whole gates instead (see
Whole units, series parts and arrays below).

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

Either pattern must interleave the devices, so that none lies wholly to one
side of another. A 1:1 mirror of two fingers has one slot a device, which can
only be drawn ``dAABBd``. In that case ABAB draws every finger as two gates of
half the width, or four of a quarter, until it interleaves. The 1:1 mirror of
W = 2 um and two fingers becomes ``dAABBAABBd`` with gates of 1 um, and a
1:1:1:1 mirror of the same size becomes ``dAABBCCDDAABBCCDDd``. A 1:4 mirror
needs no split, because ``dBBBBAABBBBd`` already has B on both sides of A.
When the kit's minimum W prevents the split, the mirror is drawn with whole
gates, as the next section but one describes.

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

Whole units, series parts and arrays
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. code-block:: python

   from hiblip import mirror

   m3_m4 = mirror("nfet_01v8", ratio=[11, 2], w=0.5, l=3.5, series=2, pattern="ABBA")
   sinks = mirror("nfet_01v8", ratio=[7, 5], w=1, l=4, series=4,
                  pattern="AAB/BAA/ABB/BAA")

Below the least W of the split, and for every mirror with ``series`` above 1
or a pattern of several rows, each finger is one whole gate of W, and the
unit that the row places is one finger (a unit device times ``fingers``).
``series`` draws every unit as that many gates of L in series, with contacted
middle terminals of its own, and the subcircuit lists every part as a device
of its own, the middle nets private to the unit (``XM0_1 D0 G M0_1_n1 S``,
``XM0_1_s1 M0_1_n1 G S S``). This is how the schematic draws a long device,
and it is needed because netgen merges MOS devices only in parallel. The
first example draws M3 and M4 of the input cell, the second its sinks MSY and
MIE (four parts of L = 4 um a unit).

Two units of a device share their drain, so within a diffusion island the
units come in pairs, and a device with an odd count ends an island with one
unit alone. The island then ends on that device's drain, the end dummy is tied
to the drain, and the row description names the net in ``"ends"`` (for
example ``["D0", "S"]``). One island holds two odd devices, one at each end,
so every further two odd devices take another island in the same row, 0.27 um
of diffusion spacing from the last, with dummies of its own. The islands share
the gate strap and the drain straps, and their source straps run on one met1
strap 0.7 um below the diffusion, clear of the drain columns at the ends. A
row of one island is listed as one row in the description, and every island
of a longer row as a row of its own, left to right.

In one row the pairs start in the order that ABAB would give them and are cut
into islands of near equal length. Then one swap of two pairs, of two island
ends, or of a pair for a unit at both ends of an island whose ends are on the
source is made at a time while it helps. ABAB stops once every device
interleaves with every other, and ABBA once no move brings the centroid of any
device closer to the centre of the row. The quality is as follows:

* A device with an odd count sits at an island's end with one unit, so its
  centroid cannot lie on the centre and an interleaved order may not exist.
  A 1:4 mirror of one finger becomes ``dABBBBd``, and 1:1 of one finger
  ``dABd``.
* An even device can take both ends of an island, which interleaves a 1:1
  mirror of two fingers as ``dABBAd``.
* M3:M4 above is the island ``AAAAABBAAAAAA`` (one letter a unit of two
  gates). The centroid of M4 lies half a unit (3.79 um) from the centre of
  the row, and that of M3 an eleventh of a unit (0.69 um) to the other side.
  A test tries every other place of the pair of M4 and both ends for the unit
  alone, and none comes closer.
* The 11:2:11:11 group in one row needs two islands and is 283 um long, so we
  draw it as an array.

A pattern of several rows, joined by ``/`` and read top row first, places the
units as an array, each letter one unit. It is checked before anything is
drawn:

* every row must use the letters of the devices alone and hold the same
  number of units,
* the count of each letter must be ratio times fingers,
* every row must read as pairs of one letter with at most one unit alone at
  either end, as above (``ABBAAB`` is a unit of A, the pairs BB and AA and a
  unit of B),
* the devices must be common-centroid. With each unit at its column and row,
  counted in half pitches from the centre of the array, the sum over a
  device's units must be zero along both axes. Where parity makes that
  impossible (an odd count over an even number of columns, or of rows) the
  sum may be one, so the centroid lies half a pitch over the count from the
  centre. Seven units on two rows of six, for example, may lie 1/14 of a
  unit across and 1/14 of a row up from it.

The rows are stacked at a pitch of W + 1.805 um + 0.46 um a device, every row
carrying its own gate strap, drain straps and source strap at the same
places, and the units of all rows line up. As in the two-row differential
pair, the straps of the rows are joined beside them by met1 columns: S next
to the left end of the rows, G beyond it, and one column a drain to the right,
the met2 straps reaching over the columns of other nets. The bottom row's
source strap carries the S label and, in an NMOS array, meets the p-tap ring.

.. list-table::
   :header-rows: 1

   * - Description key
     - Use
   * - ``gates``
     - ``whole`` for a mirror of whole units, absent for a split row
   * - ``series``
     - gates a unit
   * - ``rows``
     - one entry an island, bottom row first and left to right, each with its
       gate ``order``, its ``units`` (one letter a unit), its ``ends`` and the
       drain port of each letter in ``devices``

The ports are those of every mirror (D0 to Dn, G, S and, for PMOS, B). The
generator refuses a ``series`` that is not a whole number of at least 1, and
a pattern whose rows break any of the rules above, each with one message that
names the rule, for example ``pattern: A is not common-centroid with the
others: its centroid lies +0.214 units across and -0.0714 rows up from the
centre of the array, where its count allows at most 0.0714 and 0.0714``.

The areas of the input cell's groups, rings included, from the sign-off run
below:

.. list-table::
   :header-rows: 1

   * - Group
     - Cell
     - Size (um)
     - Area (um2)
   * - M3:M4, 11:2, one row
     - mirror_n_w0p5_l3p5_f1_r11_2_abba_s2
     - 108.5 x 4.9
     - 533
   * - MSY:MIE, 7:5, four rows
     - mirror_n_w1_l4_f1_r7_5_aab_baa_abb_baa_s4
     - 63.8 x 16.6
     - 1058
   * - MSY:MIE, 7:5, one row (not in the sweep)
     - mirror_n_w1_l4_f1_r7_5_abba_s4
     - 216.9 x 5.4
     - 1174
   * - 11:2:11:11 at the size of M3, five rows of seven
     - mirror_n_w0p5_l3p5_f1_r11_2_11_11_ddaaddc_bccaacc_addccaa_aaccddb_ccddaad_s2
     - 65.1 x 22.4
     - 1460
   * - the same in one row of two islands (not in the sweep)
     - mirror_n_w0p5_l3p5_f1_r11_2_11_11_abba_s2
     - 283.4 x 5.8
     - 1654

Thirteen units of M3:M4 make no array (13 is prime), so that group stays one
row. The arrays are little smaller than the rows, because every row carries
1.8 um of straps and 0.46 um a device at W of 0.5 to 1 um, but they are
compact, and the long sinks shrink from 217 um to 64 um in length.

Guard rings
-----------

.. code-block:: python

   from hiblip import mirror, nwell_ring, ptap_ring

   alone = ptap_ring(5, 5)
   guarded = nwell_ring(11.3, 7.2, ring=0.5,
                        around=mirror("nfet_01v8", [1, 1], 2, 0.5, fingers=2))

A ring is one closed loop of tap, licon, li1, mcon and met1 around an opening
of ``width`` by ``height`` um, labelled RING. ``ring`` sets the width of the
loop (0.29 um unless given, which is also the least that holds its licons).
With ``around`` the ring is drawn centred on a generated cell, which is copied
into the new cell, and the ports of that cell come first. The opening must
hold the enclosed cell with 0.5 um to spare on every side. Left out, the width
and height are fitted to the cell on a 10 nm step.
``ptap_ring`` draws a p-tap ring in the substrate. ``nwell_ring`` draws an
n-tap ring in an n-well, which fills the opening when the ring stands alone
and follows the ring as a loop at least 0.84 um wide when it guards another
cell, so that an NMOS circuit inside stays out of the well.

The loop itself is drawn by hiblip.rings, which every generator calls for its
own ring. The ring as a cell of its own, alone or around another generator's
cell, comes from hiblip.ringed, which sits above the generators and is the
only module of the package that imports them.

The implant of the ring reaches 0.125 um past the tap on both sides, so the
opening must be at least 0.63 um wide and high to keep the 0.38 um implant
spacing across it (psdm.1 and nsdm.1 in the kit's KLayout deck). A smaller
opening is refused.

A ring alone is named from its opening and width, for example
``ptap_ring_5x5_w0p29``. A ring around a cell takes the cell's name with
``_ptap`` or ``_nwell`` added. The opening follows when it is not the fitted
one, and the ring width when it is not 0.29 um, so two different rings around
one cell never share a name. The second example above is
``mirror_n_w2_l0p5_f2_r1_1_abab_nwell_11p3x7p2_w0p5``, and
``nwell_ring(around=...)`` with the defaults gives
``mirror_n_w2_l0p5_f2_r1_1_abab_nwell``.

A ring alone holds no device, which signoff's LVS refuses, so the standalone
rings are checked by DRC alone. tests/cases/rings/sweep.toml lists both rings
at the least opening of 0.63 um, at 0.635, 0.64 and 0.65 um, with one side at
0.63 um and the other at 3 um, and at 0.63 um with a 0.5 um ring. They are
built and checked by hand with

.. code-block:: sh

   python -m hiblip_flow.build tests/cases/rings/sweep.toml build/rings
   signoff run signoff/rings.toml --only drc

On the tree of commit c525838 (2026-12-24) this gave SIGNOFF PARTIAL with DRC
passing for all 12 rings, which is the full verdict of a run limited to DRC.
The same deck reports psdm.1 or nsdm.1 on rings with an opening of 0.51, 0.62
and 0.625 um, which a throwaway script drew with the least opening lowered.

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

Shared guard ring
-----------------

.. code-block:: python

   from hiblip import mirror, shared_ring

   mirrors = shared_ring("ptap", [
       {"mirror": dict(device="nfet_01v8", ratio=[1, 1], w=2, l=0.5, fingers=2)},
       {"mirror": dict(device="nfet_01v8", ratio=[1, 4], w=2, l=1, fingers=1, pattern="ABBA")},
   ])
   stack = dict(device="pfet_01v8", w_lower=2, l_lower=2, fingers_lower=2,
                w_upper=2, l_upper=0.5, fingers_upper=2)
   pmos = shared_ring("nwell", [mirror("pfet_01v8", [1, 4], 2, 0.5, 2, ring=0),
                                {"cascode": stack}])

A block puts neighbouring matched groups of one kind into one guard ring
instead of giving each its own. ``shared_ring`` takes two or more groups, each
a cell of ``mirror``, ``diff_pair`` or ``cascode`` drawn with ``ring=0``, or a
table of one generator and its parameters as ``around`` takes it, which is then
drawn with ``ring=0``. ``"ptap"`` draws a p-tap ring around NMOS groups, and
``"nwell"`` draws one n-well over PMOS groups with its n-tap ring, the well
reaching 0.18 um past the ring as in a generator's own ring.

The groups stand left to right in the order given, with ``spacing`` um
between their drawn boxes, and the bottoms of the boxes on one line. A mirror's
row and a cascode's lower row sit 0.7 um above the bottom of their box, so rows
of one W share their edges, as the two mirrors of the first example do. The
ring lies 0.5 um outside all of them and is 0.29 um wide unless ``ring`` gives
another width. The least spacing, and the default, is 0.38 um, the implant
spacing (nsd.2); every other layer at the edge of a group needs less. A
throwaway script drew the two examples with the groups 0.37, 0.375 and 0.38 um
apart, and ``signoff run --only drc`` on commit cb46224 found nsdm.1 and psdm.1
of the kit's KLayout deck at the first two and nothing at 0.38 um.

With ``ring=0`` the three generators leave out the ring and its n-well, add
``_noring`` to the name and make the bulk a port B of its own in every cell,
an NMOS mirror included (whose ring is otherwise its source S). Such a cell
has no tap and no label on B, so it is not a legal cell alone and is made only
to be placed in a shared ring. Without ``ring`` every generator draws the cell
as before.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - G0_D0, G0_G, G1_DA, G1_G_UPPER and so on
     - port P of group k, named Gk_P, on the metal of the group's own label
   * - B
     - the ring, on met1, and the bulk of every group (with the n-well for PMOS)

In the subcircuit every device keeps its line from its group's own
subcircuit, with the group's prefix after the X of its name (XG0_M0_1 for
XM0_1 of group 0) and on every net, inner nets too (G1_X for the middle node
of a cascode), except the bulk B, which is the ring. The cell is named ``ptap_shared_``
or ``nwell_shared_`` followed by the names of the groups, with ``_s`` and the
spacing when it is not the least and ``_w`` and the ring width when it is not
0.29 um, for example
``ptap_shared_mirror_n_w2_l0p5_f2_r1_1_abab_mirror_n_w2_l1_f1_r1_4_abba``.
The row description lists each group's own parameters under ``groups`` with
its prefix and its offset in nm, gives every row the number of its group, and
lists those numbers in the ring's entry. The rows come in the order in which
the layout check reads them, bottom to top and then left to right.

``shared_ring`` refuses, each with one ParameterError, a kind other than
``ptap`` and ``nwell``, fewer than two groups, a group that is neither a cell
nor a table of ``mirror``, ``diff_pair`` or ``cascode``, a group cell that has
a ring of its own, a table with a ring other than 0, groups that mix NMOS and
PMOS, groups of the other kind than the ring, a spacing under 0.38 um, a ring
under 0.29 um (0 included), and groups that would reach beyond the layout's
coordinates. A bad parameter of a group is named as its generator names it.

The mirror, pair and cascode benches hold the groups of a shared ring as they
hold cells of their own. Each group gets an instance of the shared cell of its
own, driven through its prefixed ports as the bench drives a cell, with B on
the bulk rail (ground for NMOS, the supply for PMOS) and every port of the
other groups on that rail too, which keeps their devices off. A test runs the
two mirrors of the first example alone and in the shared ring with the outputs
0.3 V above the diode, and both read +5.86 % and +4.64 % in either form, and
the PMOS cascode of the second example gives the 1859.51 Mohm of the stack
alone (``pytest tests/test_shared_ring.py``).

The sweep holds three shared rings, built from groups of its own lists: the
two NMOS mirrors of the first example, the PMOS mirror and cascode of the
second, and the two-row NMOS pair beside an NMOS cascode. The table compares
each with the same groups in their own rings, from the area figures of
``signoff run signoff/primitives.toml`` on commit cb46224.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Groups in their own rings (um2)
   * - ptap_shared_mirror_n_w2_l0p5_f2_r1_1_abab_mirror_n_w2_l1_f1_r1_4_abba
     - 136.4
     - 52.5 + 91.3 = 143.8
   * - nwell_shared_mirror_p_w2_l0p5_f2_r1_4_abab_cascode_p_w2_l2_f2_w2_l0p5_f2
     - 204.5
     - 74.5 + 108.0 = 182.5
   * - ptap_shared_pair_n_w1_l4_f2_abba_baab_cascode_n_w1_l2_f2_w1_l1_f2
     - 399.2
     - 307.9 + 82.7 = 390.5

A shared ring saves what two rings cost between neighbours, about 1.8 um of
ring, implant and clearance in width (1.9 um with an n-well) for every group
but the first, less the 0.38 um spacing. It pays for groups of unequal height, because the opening takes the
height of the tallest. In the second row the cascode stands 3.1 um higher than
the mirror, which leaves about 31 um2 of the opening empty. The sum of the
separate boxes also leaves out the space between them. Two PMOS cells in wells
of their own must keep the wells 1.27 um apart (nwell.2a), so the mirror and
the cascode of the second row take (11.96 + 1.27 + 11.64) um by 9.28 um, or
231 um2, side by side. An NMOS mirror in its own ring also ties its source S
to the substrate, while in a shared ring S is a port of its own.

MIM capacitor array
-------------------

.. code-block:: python

   from hiblip.mim import mim_array

   biquad = mim_array(unit=12.35, rows=4, columns=8, assignment=["ABBAABBA"] * 4)
   ratio = mim_array(unit=10, rows=2, columns=6, assignment=["BABBAB"] * 2)

The array places square cap_mim_m3_1 units of ``unit`` um on a grid of
``rows`` by ``columns`` and assigns each unit to a capacitor by letter, one
string a row. Capacitor A is port TOP_0, B is TOP_1 and so on, and every unit
shares one met3 bottom plate (BOT). A ring of dummy units surrounds the grid,
so every unit in use sees the same capm edges on all four sides. The dummies
have their top plates tied to BOT through a via3 column at their left edge and
a met4 strap down to the met3 beside them, and LVS drops them as shorted
devices. The units are 1.2 um apart. The met3 plate reaches 1.2 um past the
outer dummies above and below, and further to the sides to hold the outer
shields.

Each column belongs to one capacitor, and the column pattern must put every
capacitor's centroid on the centre of the array (``ABBA``, ``BABBAB`` for
1:2, ``ACBCA`` for three capacitors). A column's top plates are joined by a
met4 track over its own units, with one column of via3 under the track in
every unit. The track leaves the array through the dummy row to a met5 bus,
capacitor A below the array, B above it, C below A, D above B and so on.

Every column sees the same metal, whichever capacitor its neighbours belong
to. A BOT shield on met4 runs midway between every two track positions, and
every track position carries a met4 line on both sides of the array. On its
capacitor's side that is the column's own track, and on the other side a BOT
track, which starts 0.3 um past the end of the own track, at the edge of the
last unit in use.
Positions without a column of their own (the dummy columns and beyond) carry a
BOT line over the full height. All these lines are 0.4 um wide and run to the
depth of the deepest bus level, and they continue past the dummy columns to
two positions beyond the widest bus.

Each bus level is a full row of met5 over that width. It holds the bus of one
capacitor with BOT met5 1.6 um beyond either end, or BOT alone where the level
has no capacitor. With three or more capacitors a BOT level follows the deepest
one, so the deepest buses have a neighbour on both sides as the others do.
Every capacitor gets the same number of track positions of bus for each of its
columns, which is the largest span over column count of any capacitor (three
for ``ACBCA``, where A spans five columns with two). A bus ends a quarter
pitch past the outer positions it covers. It therefore crosses one line at
every position it covers other than its own columns, and one shield fewer
than it covers positions. In the extraction this nearly cancels the fringe of
its two ends, which a capacitor of few columns would otherwise pay more of.
The BOT lines are tied to the plate by via3 in the gaps and the margins, and
to the BOT met5 by a via4 wherever a shield passes under it.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - TOP_0 to TOP_n
     - top plates, one met5 bus each
   * - BOT
     - common bottom plate, the dummies, the shields and the BOT lines and bars

The subcircuit lists one ``sky130_fd_pr__cap_mim_m3_1`` a unit with the top
plate first, as LVS expects, and W and L equal to the unit side. The unit side
must lie between 2 um (the smallest unit of the kit's own MIM generator) and
30 um (its largest), and the assignment must fill the grid, name two or more
capacitors from A without a gap, keep one capacitor a column and be
centroid-symmetric. Met2 is kept out of the array.

Wiring at small units
~~~~~~~~~~~~~~~~~~~~~

A unit of side s holds 2.00 fF/um2 times (s + 0.15 um) squared in the model
that every bench loads (the kit's combined library at the typical corner),
which has no perimeter term. That is 9.25 fF at 2 um, 14.0 fF at 2.5 um,
19.8 fF at 3 um and 34.4 fF at 4 um. At the small end the wiring is of the
same order. With the met4 coefficients of the kit's Magic technology file
(84 aF/um2 to met3 and 70.5 aF/um of fringe from each edge), a 0.4 um track
adds 0.04 + 0.17 = 0.21 fF for every 1.2 um gap it crosses over the plate,
2.3 % of a 2 um unit. A column of two units crosses three gaps, passes a
dummy's tie strap 0.3 um away (94 aF/um / (0.3 + 0.57) um over 2.6 um, or
0.28 fF) and runs 3.4 um over the substrate to its bus. A Magic extraction of
the release 1 layout (commit 7873e56), with the buses cut off and each track
labelled, gives such a column 2.2 to 2.5 fF, about 13 % of its two units. The
via3 count is the same in every unit and the cuts lie on the top plate, so
they add no wiring, and the release 1 buses already grew with the column
count.

The error came from the difference between columns. Neighbouring tracks
2.8 um apart couple by 94 / (2.8 + 0.57) = 28 aF/um, or about 0.3 fF over the
11 um they run side by side. The bench holds every other plate at AC ground,
so this coupling counts for both capacitors when the two tracks belong to
different ones, and for neither when they belong to the same one. In ``ABBA``
the two B columns lose it to each other, while the outer A columns spend it on
the plate and the substrate instead. By this estimate A carries 0.15 fF more a
unit, 1.6 % of a 2 um unit, and the extraction gave 1.32 %. With three
capacitors the second bus level added more through the longer tracks of C,
their crossing under the bus of A and the two buses side by side.

The shields and the full bus levels remove these differences. The table gives
the extracted ratio error of release 1 and of the shielded layout, from
``signoff sim CONFIG mim --corner tt`` on a configuration that lists these
arrays, built from commit 7873e56 and from commit feaea18.

.. list-table:: Extracted ratio error, release 1 / shielded (%)
   :header-rows: 1

   * - Assignment, rows
     - 2 um
     - 2.5 um
     - 3 um
     - 4 um
   * - ABBA, 2
     - 1.32 / 0.068
     - 0.89 / 0.044
     - 0.64 / 0.030
     - 0.37 / 0.015
   * - BABBAB, 2
     - 1.20 / 0.051
     - 0.78 / 0.003
     - 0.41 / 0.020
     - 0.22 / 0.036
   * - ACBCA, 3
     - 1.29 / 0.045
     - 0.89 / 0.075
     - 0.87 / 0.088
     - 0.52 / 0.088
   * - ABBA, 1
     - 1.68 / 0.12
     - 1.14 / 0.081
     - 0.81 / 0.056
     - 0.47 / 0.030
   * - BAB, 1
     - 1.28 / 0.003
     - 0.83 / 0.11
     - 0.33 / 0.16
     - 0.15 / 0.18
   * - ACBCA, 1
     - 3.45 / 0.11
     - 2.44 / 0.19
     - 2.43 / 0.23
     - 1.47 / 0.24

Every shielded array holds the 0.5 % of mim_ratio, so the generator keeps
the 2 um minimum of the kit. Release 1 also missed it with three capacitors
in one row of 5 um units (0.96 %, now 0.22 %). What is left grows with the
pitch in a single row, where a bus end weighs most, and stays under 0.25 %
in these runs. Sixteen arrays drawn at random by the MIM drawer of
``hiblip_flow.sweep`` from seed 11 (units from 2.4 to 19.5 um, one to six rows,
two or three capacitors) passed DRC and LVS and gave at most 0.13 % on commit
feaea18, the worst being a single row of 4.75 um units in ``AAABBAAA``. The matching has a price in area and absolute value. A 2 um
unit now carries 2.0 fF of wiring in two rows and 3.2 fF in one row, which
adds to every capacitor in proportion, and the three-capacitor array of 5 um
units grew from 2007 to 3906 um2.

Single device
-------------

.. code-block:: python

   from hiblip.device import device

   m1 = device("pfet_01v8", w=10, l=0.5, fingers=16, body="S")
   sink = device("nfet_01v8", w=2, l=1, fingers=7)

``device`` draws one transistor of ``fingers`` gates of W x L in one row
inside its guard ring, with W given per finger. Sources and drains alternate
from a source at the left, and a dummy closes each end. No finger is ever
split, so every W from the kit's 0.42 um up can be drawn and any finger count
is legal. An even count has a source at both ends. An odd count ends on a
drain at the right, and the dummy there has its gate, source and drain on D.
The row description declares that end (``"ends": ["S", "D"]``), and the
layout check then asks that the dummy be shorted on the drain. The second
example gives ``dAAAAAAAd`` with its right dummy on D.

The gates share one poly bar above the row, contacted at every inner source
and strapped on met2 (G), as in the mirror. The drains run up to a met2 strap
above the gate strap (D), and the sources down to a met1 strap below the row
(S), which stops at the last source column, short of a drain end.

The ring is a p-tap ring for NMOS and an n-tap ring in n-well for PMOS. With
``body="B"``, the default, the ring is a port of its own. With ``body="S"``
the source strap runs on met1 to the left side of the ring, where the row
always starts on a source, so the ring and, for PMOS, the whole n-well are on
the source, and the cell has no B port. This is how M1 of the input cell is
drawn, in its own well tied to X. For NMOS the ring is the substrate tie, so
``body="S"`` suits a source on VSS only, as in the NMOS mirror.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - D
     - drain, on met2
   * - G
     - gate, on met2
   * - S
     - source, on met1, and with ``body="S"`` the ring and well too
   * - B
     - ring and bulk, on met1 (only with ``body="B"``)

The cell is named from its parameters, with ``_body_s`` added for a ring on
the source, for example ``device_p_w10_l0p5_f16_body_s``. Its subcircuit has
one instance a finger, each of W and L as drawn, with the bulk on B or S. The
generator refuses a finger count that is not a whole number of at least 1, a
``body`` other than ``"B"`` and ``"S"``, and the sizes, rings and kits that
every generator refuses. The row description names the ring's net under
``"tied"``, and the layout check holds the ring to it.

The sweep draws the four single devices of the input cell: M1 (pfet_01v8,
16 fingers of 10 um at L = 0.5 um, ring and well on the source), the I1
source MI1 (15 fingers of 8 um at L = 4 um), the diode M2 (one finger of
0.42 um at L = 0.5 um) and the Y sink MSYC (nfet_01v8, 7 fingers of 2 um at
L = 1 um).

A drawn device has nothing to match but the kit's device, so benches/mirror.sp
compares the two. A kit instance of the same W, L and finger count (``m``
set to the finger count) is fed 1 uA a finger as a diode, and the drawn
device gets its gate voltage on its gate and on its drain, with the source and
bulk on the rail. The bench prints ``ratio_err_pct``, the magnitude of the
drawn current over the diode's less one, which the 1 % mirror_ratio row
judges, and the signed ``dev_pct_uN``. Beside them it prints
``nf_dev_pct_uN`` against one kit device of the total W with ``nf`` set to
the finger count, the form the schematic gives M1. At tt the two forms agree
to 0.0002 %, but at ss and ff the kit's model gives the ``nf`` form another
current than the same number of separate fingers, which is what the layout
holds. A test plants 0.99 % and 1.01 % of the device's current on the drain
and reads them back on either side of the row.

``signoff run signoff/primitives.toml`` on commit f1159b1 ended in SIGNOFF
PASS, with DRC, LVS and extraction passing for all 48 cells. It notes the ten
kit devices of the benches' references as devices in no layout. The signed
errors of the extracted devices, and the ``nf`` comparison beside them:

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - dev_pct at tt / ss_cold_low / ff_hot_high
     - nf_dev_pct at tt / ss_cold_low / ff_hot_high
   * - device_p_w10_l0p5_f16_body_s (M1)
     - 229.9
     - -1e-6 / -1e-6 / 8e-6 %
     - 9e-5 / -0.678 / 0.489 %
   * - device_p_w8_l4_f15 (MI1)
     - 887.2
     - 1.5e-5 / 1.6e-5 / 2.8e-4 %
     - 1.2e-4 / -0.383 / 0.289 %
   * - device_p_w0p42_l0p5_f1 (M2)
     - 20.3
     - 2.1e-4 / 2.3e-4 / 2.6e-4 %
     - the same, one finger
   * - device_n_w2_l1_f7 (MSYC)
     - 79.1
     - 1.7e-5 / 1.9e-5 / 1.4e-4 %
     - 7e-5 / -4.36 / 3.62 %

So the schematic's M1, one kit device of nf = 16, carries 0.68 % more current
at ss_cold_low than the 16 fingers drawn here at the same bias. The input
cell's other devices are already drawn finger by finger in the schematic.

Series parts
~~~~~~~~~~~~

.. code-block:: python

   mr = device("pfet_01v8", w=0.42, l=0.5, series=13)

The bias and the transconductor draw their long devices as chains of short
ones, and ``series`` draws every finger the same way, as that many gates of L
in series. The example is MR of the transconductor, 13 parts of L = 0.5 um
from VR to VDD. We draw the row as the mirror's row of whole units with one
device, so it holds fingers times series gates and the two dummies, and an odd
finger count still ends on the drain. Each middle terminal is contacted but
reaches no strap, so it is a net of one diffusion terminal and no label, which
is how the layout check tells it from a source or a drain. The subcircuit
writes each finger as a chain from D to S through middle nets of its own
(``XM_1 D G M_1_n1 B``, then ``XM_1_s1 M_1_n1 G M_1_n2 B`` and so on to
``XM_1_s12 M_1_n12 G S B``), and the cell name gains ``_s13`` and the row
description ``"series": 13``. With ``series=1`` the cell is exactly the one
drawn without it. A ``series`` that is not a whole number of at least 1, or
that would take the row past the layout's coordinate range, is refused with
one message naming ``series``.

The sweep draws MR, MCB (8 parts of nfet_01v8, W = 0.5 um, L = 4 um), MPB
(2 parts of pfet_01v8, W = 0.5 um, L = 4 um), MN5 (4 parts of nfet_01v8,
W = 1 um, L = 4 um) and MRS (2 parts of nfet_01v8, W = 2 um, L = 4 um), and
one device of two fingers of two parts with its ring on the source. The bench
above compares each with a chain of as many kit devices, in both of its
forms. ``signoff run signoff/primitives.toml`` on commit 6c0bc77 ended in
SIGNOFF PASS with DRC, LVS and extraction passing for all 69 cells, and the
six extracted devices of series parts read a dev_pct within 0.0005 % at tt,
ss_cold_low and ff_hot_high. Against the ``nf`` form the two-finger device
reads -0.62 % at ss_cold_low and 0.56 % at ff_hot_high.

Cascode copies
--------------

.. code-block:: python

   from hiblip.copies import copies

   cell = copies("nfet_01v8", w=0.5, l=0.5, fingers=[11, 2])

``copies`` draws devices of one size on one gate, each with a source and a
drain of its own, such as the low-voltage cascodes M3C and M4C of the input
cell, whose sources are the middle nodes of their own cascodes. Device k has
``fingers[k]`` gates, drain Dk and source Sk. Devices on different sources
cannot share a diffusion terminal, so each is drawn in islands of its own, and
each island is a short row of that device with a dummy at both ends. The
islands stand 0.27 um apart (the diffusion spacing) along one row under one
implant. An island of an odd count ends on a drain, declared in its row
description as for the single device.

The islands are spread so that the copies share one centroid where the counts
allow it. One device sits whole in the middle of the row, the odd count with
the fewest gates, or with no odd count the device with the fewest gates. Every
other device is halved into two islands that lie at equal distances on
either side, with the odd counts nearest the middle. An odd count cannot be
halved, so its extra gate goes to the right for the first such device, to the
left for the next and so on, which keeps both sides equally long and leaves
the devices further out exactly centred. Islands left of the middle are drawn
mirrored, so that a drain end faces outward on both sides. For the input
cell this gives ``dBd dAAAAAAAAAAAd dBd``, and for the four copies of the
amplifier

.. code-block:: text

   dBd dDDDDDDd dCCCCCd dAAAAAAAAAAAd dCCCCCCd dDDDDDd dBd

where A and B share the middle exactly and C and D lie 0.985 um to the right
and 1.179 um to the left of it. The row description records each device's
offset from the middle as ``centroids_um``.
We keep each device in at most two islands, because every island costs two
dummies and a diffusion gap (2.1 um of row at L = 0.5 um, against 0.79 um a
gate), and each further split of a device would add that again.

Each island has its own poly bar, contacted at its inner sources and joined
to one met2 gate strap across the row (G). The drains run up to a met2 strap
for each device above the gate strap (D0, D1, and so on), and the sources
down to a met2 strap for each device below the row (S0, S1, and so on). Every
strap spans the whole row, and every drain column crosses all drain straps
and every source column all source straps, so each device sees the same wire,
crossings and via count per finger. The ring is a port of its own (B), a
p-tap ring for NMOS and an n-tap ring in n-well for PMOS.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - D0 to Dn
     - drain of each device, on met2
   * - S0 to Sn
     - source of each device, on met2
   * - G
     - common gate, on met2
   * - B
     - ring and bulk, on met1

The subcircuit lists one instance a finger, device by device. The generator
refuses a ``fingers`` list with fewer than two or more than 26 entries (one
letter a device in the row description) or with an entry that is not a whole
number of at least 1, and the sizes, rings and kits that every generator
refuses.

Islands of different lengths hold their gates at different distances from
the end of the diffusion, which changes the stress a gate sees. The dummies
keep every gate at least a gate pitch from the end, but a gate in an island
of one still sits closer to both ends than the middle gates of an island of
eleven. The kit's model would take the distances as SA and SB, which Magic
does not write into the extracted netlist, so neither LVS nor the bench can
see this. It is the price of keeping the sources apart in one row.

benches/mirror.sp holds each copies cell with its gate on a kit diode of one
finger fed 1 uA, every source and the ring on the rail, and every drain held
at the gate voltage and read through a 0 V source. For every device but the
first it prints ``ratio_err_pct``, the magnitude of the current ratio to the
first device over their finger ratio less one, which the 1 % mirror_ratio row
judges, and the signed ``dev_pct_kN_dK``. A test plants 0.99 % and 1.01 % of
a device's current on one drain and on the other, and reads them back with
both signs.

In the same sign-off run the extracted copies keep their finger ratio to
0.0002 % at every corner. At 1 uA a finger these small devices run in weak
inversion and match poorly, which matters less for a cascode than for the
mirror below it. The sigma comes from the 40 mismatch samples at tt that the
run takes for the stretch row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Largest ratio_err_pct over the corners
     - Sigma of dev_pct, 40 samples at tt
   * - copies_n_w0p5_l0p5_f11_2 (M3C, M4C)
     - 99.8
     - 0.00019 %
     - 15.0 % (D1)
   * - copies_n_w0p5_l0p5_f11_2_11_11
     - 321.5
     - 0.00019 %
     - 19.6, 10.7 and 12.4 % (D1, D2, D3)

Twelve sizes of each of the two generators, drawn by the drawers of
``hiblip_flow.sweep`` from seeds 7 and 23 (W from 0.47 to 4.9 um, L from 0.16
to 7.0 um, one to eight fingers a device, two to four copies, both bodies),
passed DRC and LVS on the tree of commit 808f569.

Block assembly
--------------

``hiblip.assembly`` builds a block from generated cells. A ``Block`` holds
one top cell, and ``place`` puts a generated cell into it as a group, with the
lower left corner of the cell's bounding box at (x, y) in um. With
``mirror=True`` the group is mirrored about the y axis. A group whose box
overlaps one already placed is refused. The example stacks two NMOS mirrors,
the lower one mirrored, and joins their gates to one track that carries the
block's port BIAS. Placement is given in um, like the generators' sizes, but
every wire is given in nm, which is also the unit of each group's ``box``.

.. code-block:: python

   from hiblip import mirror
   from hiblip.assembly import Block

   block = Block("two_mirrors")
   size = dict(ratio=[1, 1], w=2, l=0.5, fingers=2)
   block.place("upper", mirror("nfet_01v8", **size), 0, 10)
   block.place("lower", mirror("nfet_01v8", **size), 0, 0, mirror=True)

   ends = []
   for key in ("upper", "lower"):
       x, y = block.extend("bias", block.port(key, "G"), "left", -700)
       block.horizontal("bias", y, x, -2000)
       block.via("bias", -2000, y)
       ends.append(y)
   block.vertical("bias", -2000, min(ends), max(ends))
   block.label("bias", "met2", -2000, max(ends), "BIAS")
   block.drawing.write("build/two_mirrors.gds")

When a group is placed, ``find_ports`` reads its ports from the labels on met1
and met2. A port is the whole connected piece of metal under its label, that
is a strap or a ring and not a point, and ``port(key, name)`` returns it. A
label on no metal, or a port of the generator that has no label, is refused.

Metal of a placed group belongs to no net at first. A wire may touch a port
only after ``claim`` has given the port's metal to the wire's net. ``extend``
claims its port itself, and ``touch`` claims a ring that a wire meets
directly. Before any box is drawn it is grown by NEAR, the kit's m1.2 of
0.14 um plus one grid step, and it must then touch neither unclaimed group
metal nor metal of another net on the same layer. Otherwise the block raises
``AssemblyError`` with the net, the layer and the box, so a short or a wire
across a row stops the build before DRC or LVS. The block does not route
around anything. The caller chooses every exit and track, and the checks
only refuse what would be wrong.

Wires are 0.3 um wide on a 0.6 um pitch, met1 horizontal and met2 vertical,
so wires of two nets cross only on different layers:

.. list-table::
   :header-rows: 1

   * - Call
     - Draws
   * - ``horizontal(net, y, x0, x1)``
     - a met1 wire along y
   * - ``vertical(net, x, y0, y1)``
     - a met2 wire along x
   * - ``via(net, x, y)``
     - a via with pads of 0.32 by 0.26 um on met1 and met2
   * - ``extend(net, port, side, x)``
     - the port's strap carried out to x, past the group's ring, with a via
       at x, and returns the via's (x, y)
   * - ``label(net, layer, x, y, text)``
     - a port label of the block, which must lie on metal of that net

A strap runs along the row it serves, so its extension is the one horizontal
piece of met2 that a block draws. It leaves the strap's end at the middle of
the band where the strap is even over a via pad's width, and a strap too
narrow there for a wire is refused. A met1 strap (a source strap) cannot
leave through the ring's met1, so ``extend`` steps it up to met2 with a via
just inside its end and carries it out on met2. The block's ports are
labelled with ``label`` on metal of their own net, so the block can be
checked and extracted on its own like every generated cell.

blocks/zc_cdta/layout.py builds the input cell and the bias this way from
their schematic netlists, one placement table a cell, so a change to the schematic reaches the layout. It reads
the cell's instances with ``hiblip.netlist`` and gathers them by name into
groups. The units xm3_0 to xm3_10 form M3, for example, and the series parts
xm3_0_s1 and so on join their unit, which is read as the drain, gate, source
and body of its chain. Every group is built with its generator. MI1, M2, M1
(with ``body="S"``) and MSYC are single devices, M3C:M4C are copies, and
M3:M4 and MSY:MIE are mirrors of whole units with the patterns ``ABBA`` and
``AAB/BAA/ABB/BAA``. The groups are stacked in one column from the top down
(MI1, M2, M1, MSYC, M3C:M4C, M3:M4, MSY:MIE), left edges aligned, each in its
own ring and 2 um apart, which is wide enough for n-wells of different nets
(nwell.2a). Every net has one met2 track to the left of the column. Each port
is extended 0.7 um past its group's box and runs on met1 to its track, and a
ring is reached on met1 from its outer edge. The seven ports VDD, VSS, X, Y,
VBP, VBN and VCN are labelled on met2 at the top of their tracks in the top
cell. ``make layout`` writes build/layout/input_cell.gds with its row
description beside it, and ``make layout-check`` checks it with the sweep.
The bias is built the same way from six groups: the PMOS mirror MPR:MPC, the
single devices MPT, MPB, MCT and MCB (MPB and MCB as chains of 2 and 8 series
parts) and the NMOS mirror MNR:MNP:MNC of 4:1:1 units of 4 series parts. A
ringed PMOS mirror keeps its well as a port of its own, which the script ties
to the body net of the schematic.

The cell measures 116.65 x 74.27 um, 8663.6 um2 by the area that LVS reports
in ``signoff run signoff/zc_cdta.toml`` on commit c1ad1dd. In that run it had
no DRC error in the kit's KLayout deck or in Magic's rules, and LVS matched
111 devices and 7 ports. The groups do not share rings yet, and this one cell
is far over the 2500 um2 area stretch row of the amplifier, which holds two
input cells. Sharing rings and placing the groups in two dimensions is left
to the amplifier's layout (release 3, step 3). The bias measures 120.27 x
56.11 um, 6747.7 um2, with 38 devices and 6 ports matching in LVS and no DRC
error (``signoff run signoff/zc_cdta.toml --only drc,lvs,pex`` on commit
a75f8c4). Its PMOS mirror is drawn as A/B, one whole 8 um gate a row,
because a one-row pattern would split each finger into 2 um gates.

The transconductor is built from fourteen groups: MR (13 series parts), the
four PMOS cascodes MD5C, MD6C, MK5C and MK6C in wells of their own tied to
their sources, the PMOS mirrors MD5:MK5:MXP and MD6:MK6:MXN (A/C/B/C/A, one
whole gate a row), the pair M5:M6 (ABBA), the NMOS mirror MIB:MT
(AAB/BBB/BAA), the cascode copies MN5C:MSNC and MN6C:MSPC, the NMOS mirrors
MN5:MSN and MN6:MSP (4 series parts) and MRS. The pair's source strap runs
one met2 spacing from the GB strap, so ``extend`` carries a crowded met1
strap out past its end on met1 and steps up beyond it. The transconductor
measures 77.19 x 242.93 um, 18751.8 um2, with 78 devices and 8 ports
matching in LVS and no DRC error (``signoff run signoff/zc_cdta.toml --only
drc,lvs,pex`` on commit f4844e1). The three cells together take 34163 um2
against the amplifier's 2500 um2 stretch row, which holds two input cells as
well. The input cell, section
Layout, lists the box of every group and the amplifier's figures with the
extracted cells.

Layout check
------------

``python -m hiblip.check GDS ...`` (``make layout-check`` over the sweep) reads
each GDS with the row description beside it and reports what R-C extraction
cannot see. A row whose outermost gate is not a full dummy gets a "missing
dummy" line naming the row and the end. A full dummy has the L and W of its
neighbour, crosses the whole diffusion, carries no other gate on its poly and
has its gate, source and drain on the row's source net, which the check traces
through licon, li1, mcon, met1, via and met2. A row whose end terminal is a
drain (a device with an odd gate count at the end of its row) names that end
in its description (``"ends": ["S", "D"]``), and the dummy there must then
have its gate, source and drain on one net, the drain's, which leaves it
shorted like every other dummy. A gate that no closed ring of
its type encloses gets a "missing guard ring" line. An NMOS gate needs a
closed p-tap ring outside n-well, and a PMOS gate a closed n-tap ring in
n-well. A row description that does not match the layout in rows or gates is
also a finding. A missing GDS or description, a garbled description or an
unreadable GDS stops the check with exit code 2, and a finding gives exit code
1.

A shared ring lists the groups it holds in its entry of the row description
(``"groups": [0, 1]``), and every row names its group (``"group": 1``). The
rules above pass a group that sits in a closed ring of its own type, wherever
that ring is, so the check adds two findings for a shared ring. A group of
devices of the other type than the ring ("shared ring 0: group 1 holds
pfet_01v8, which a ptap ring does not guard") is reported from the
description, which the check has already held against the layout. A gate of a
group outside the ring's opening is reported as "shared ring 0: group 2 lies
outside its opening". The opening is that of the innermost closed ring of the
ring's tap type that holds the opening described (``inner``), so a group in a
ring of its own beside the shared ring, or a tap that reaches one grid step
into the described opening, is found. A shared ring without a valid list of
groups, a group without rows or an opening that is not four whole numbers
stops the check as a garbled description.

The check has three known limits. It takes the row's source net to be the net
that holds the most diffusion terminals, which is true of every row drawn
here. It follows nets only up to met2, so a dummy tied above met2 reads as
missing. A ring is judged from its tap, implant and well, so a break in its
licon, li1 or met1 is not seen.

The check also reads the gate order of every row back from the layout. Each
gate between the two end gates belongs to the device whose drain its unit
reaches. From either side of the gate the check walks along the row across
middle terminals (nets of one diffusion terminal and no label) to the first
source or drain. The drain that carries the label of a port in the row's
``devices`` gives that port's letter. A drain without such a label takes the
letter of the first gate described on it, unless another drain of the row
already has that letter. A row whose reading differs from its described order
gets a "gate order differs from the description" line with both orders, as
does an array drawn with two units swapped. A cell placed mirrored or turned by
180 degrees reads every row reversed or the rows in reverse order, which is no
finding as long as all rows read that way, so the order of a one-row mirror is
known only up to its mirror image. The end gates are left to the dummy rule.

The faults missing_guard_ring and missing_dummy of the sign-off configuration
plant a pair without its ring and a cascode whose upper row has lost its
dummies, rebuild the sweep and expect ``make layout-check`` to print those
words.

Two more rules follow named nets, which the check finds from the labels on
li1, met1 and met2. A ring that the description ties to a net (``"tied":
"S"``) must have its tap on the net of that label, which catches a single
device on its source whose met1 link from the source strap to the ring is
cut. A row may give each device's source label beside its drain label
(``"sources": {"B": "S1"}``), as the copies do, and then no diffusion island
may touch the source or drain nets of two devices, which catches two copies
drawn in one island around a shared source. A label that the description
names and the layout lacks is a finding too. The patches ring_tie and
own_islands in tests/cases/rules_off switch these rules off in a copy, and
the tests show that their cases then pass as clean.

Bad parameters
--------------

Every generator checks its parameters before it draws, and raises
``hiblip.ParameterError`` with the parameter's name and the limit. The checks
are the kit's minimum W (0.42 um) and L (0.15 um) for nfet_01v8 and pfet_01v8,
the split-finger rules of the MOS row, sizes that are not finite, too large
for layout coordinates (2147.48 mm) or off the grid, a cell whose rows would
reach past those coordinates, fewer than one finger, a ratio list with fewer
than two entries or with entries that are not whole numbers of at least 1, a
pattern other than ABAB and ABBA, an ABBA pattern that cannot be made
symmetric, a ring narrower than 0.29 um (named ``ring`` in every generator),
an opening under 0.63 um or smaller than the enclosed cell, and a ring of the
wrong type for the cell inside (a p-tap ring around NMOS devices, whose own
ring already ties the substrate to their source, or an n-well ring around PMOS
devices in their own well). The MIM array adds its unit side and assignment
checks, and the shared ring its own (see Shared guard ring). ``ring=0`` is
taken by ``mirror``, ``diff_pair`` and ``cascode`` alone. A device that the kit does not have and a kit other than sky130A are
refused as well.

The mirror adds the ``series`` count and the rules of a pattern of several
rows (its letters, row lengths and counts, pairs with one unit alone at either
end, and the common centroid).

``python -m hiblip_flow.build SWEEP OUTDIR`` generates every cell of a sweep before
it writes any file. A bad entry stops it with one line that names the file,
the entry by generator and index within that generator, the parameter and the
rule, and an exit code of 1:

.. code-block:: text

   cells/sweep.toml: mirror 2: l: 0.1 um is below the kit's minimum of 0.15 um for nfet_01v8
   cells/sweep.toml: mirror 1: finger: mirror has no such parameter (it takes device, ratio, w, l, fingers, pattern, series, kit, ring)

A missing or garbled file, a generator that does not exist, a table written
``[mirror]`` instead of ``[[mirror]]`` and two entries that give the same
cell name are reported the same way.

The sweep and the mirror bench
------------------------------

cells/sweep.toml lists the sizes that CI builds and signs off: NMOS and PMOS
mirrors at L = 0.5, 1 and 4 um with ratios 1:1 and 1:4 and one to four
fingers, a precision 1:1 NMOS mirror at W = 3 um, L = 12 um and four fingers,
three differential pairs (an NMOS pair in one row, a PMOS and an NMOS pair in
two rows), three cascode stacks (two NMOS, one PMOS, with lower L from 2 to
4 um), three p-tap rings around a PMOS mirror, pair and cascode, three n-well
rings around an NMOS mirror, pair and cascode, and six MIM arrays. The
largest array holds the two 5 pF capacitors of the biquad (16 units of
12.35 um each), the second a 1:2 pair of 10 um units and the third three
capacitors of 5 um units in the ratio 2:1:2. The other three use 2 um units,
the smallest allowed, where the wiring weighs most: a 1:2 pair in two rows
(``BABBAB``), three capacitors in three rows (``ACBCA``) and a 1:2 pair in
one row (``BAB``). A ring with nothing inside is not in the sweep, because
signoff's LVS refuses a schematic without a device. Three shared rings close
the list (see Shared guard ring).

Six mirrors of whole units close the list of mirrors: M3:M4 of the input
cell (11:2, W = 0.5 um, L = 3.5 um, two parts a unit) in one row, a PMOS 1:1
mirror of two fingers at W = 0.5 um (``dABBAd``), a PMOS 3:1:1 mirror at
W = 0.5 um in two islands, and three arrays: the sinks MSY:MIE (7:5, W = 1 um,
L = 4 um, four parts, ``AAB/BAA/ABB/BAA``), the amplifier's 11:2:11:11 group at
the size of M3 in five rows of seven units and a PMOS 1:1 mirror as
``AB/BA``. The mirror bench holds them like every other mirror.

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

The imbalance is checked apart from the bench's own arithmetic. A second test
adds an ideal 10 nA source from one drain to the tail node of an NMOS and a
PMOS pair. The devices are identical in the schematic, so the sense sources
must read 1.005 uA and 0.995 uA, which an operating point of the same netlist
confirms, and the imbalance must be 1 % by hand. The bench prints 0.99999 %
with the current on either side (``pytest tests/test_bench.py`` on commit
41ef040). With the division by two taken out of the mean, the bench reads
0.49999 % and this test fails, while the other ten bench tests still pass.

benches/cascode.sp feeds each stack 1 uA from a diode replica of the lower
device, sets the upper gate 0.2 V above the replica's drain, holds the drain
at half the supply and prints ``rout_mohm`` from an AC current at 1 Hz. A test
reads gm and gds of both devices at the operating point of one stack and
compares the bench with gm2 ro2 ro1: 402.1 Mohm from the bench against
402.1 Mohm by hand.

benches/mim.sp instantiates each array once for each of its capacitors, drives
that capacitor's top plate from a 1 V AC source at half the supply (the DC
level of the biquad's Z nodes), holds the other top plates at half the supply
and BOT at ground, and takes the capacitance from the imaginary part of the
current at 100 kHz. So each capacitance includes its wiring to the other
plates. It prints ``cap_ff_aN_X`` for every capacitor and one
``ratio_err_pct`` an array, the spread of capacitance a unit between the
largest and the smallest capacitor of the array in per cent. A test runs the
schematic of a 10 um and a 5 um array and compares the unit with the kit's
model by hand, 2.00 fF/um2 times (s + 0.15 um) squared. The bench and the
hand calculation both give 206.05 fF for a 10 um unit and 53.05 fF for a
5 um unit (``pytest tests/test_mim.py`` on commit feaea18). Another
test feeds ideal capacitors 0.51 % apart in both orders, and three
capacitors 0.2 % apart, through the same measurement.

Sign-off figures
----------------

The figures below come from ``make signoff`` (``signoff run
signoff/primitives.toml``) on the tree of commit 26ee711, which ended in
SIGNOFF PASS with DRC, LVS and extraction passing for all 42 cells (the 25 of
the sweep and the 17 kept cases), every row met and both faults caught. The
corners of the specification set no capacitor corner, so the MIM figures are
typical at every corner, and the ratio does not depend on the absolute value.
The per-cell sigma of the mirrors comes from ``signoff sim
signoff/primitives.toml mirror`` on the build of commit c525838, the first
with the interleaved 1:1 mirror.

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
     - at most 7e-9 % (worst at tt)
   * - cascode_rout, at tt, ss_cold_low and ff_hot_high
     - at least 100 Mohm
     - at least 385 Mohm (cascode_n_w1_l2_f2_w1_l1_f2 at ff_hot_high)
   * - mim_ratio, at tt, ss_cold_low and ff_hot_high
     - at most 0.5 %
     - at most 0.08 % (mim_u5_r3_c5_acbca), run again on commit feaea18
   * - mirror_ratio_sigma (stretch), 40 samples at tt
     - at most 1 %
     - 0.70 % on the precision mirror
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
     - 52.5
     - 9.95 %
   * - mirror_n_w2_l1_f1_r1_4_abba
     - 91.3
     - 5.19 %
   * - mirror_n_w1_l4_f4_r1_1_abba
     - 231.6
     - 2.35 %
   * - mirror_p_w2_l0p5_f2_r1_4_abab
     - 74.5
     - 8.16 %
   * - mirror_p_w2_l1_f3_r1_1_abab
     - 107.3
     - 4.87 %
   * - mirror_p_w1_l4_f1_r1_4_abba
     - 255.0
     - 1.65 %
   * - mirror_n_w3_l12_f4_r1_1_abba
     - 891.3
     - 0.70 %
   * - mirror_p_w2_l0p5_f2_r1_4_abab_ptap_13x7p5
     - 115.2
     - 8.52 %
   * - mirror_n_w2_l0p5_f2_r1_1_abab_nwell_11p3x7p2_w0p5
     - 108.4
     - 10.6 %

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

The MIM rows were run again with the shielded layout of commit feaea18, where
``signoff run signoff/primitives.toml`` ended in SIGNOFF PASS with DRC, LVS
and extraction passing for all 25 cells. The capacitors of the arrays,
extracted, come from ``signoff sim signoff/primitives.toml mim --corner tt``
on the same build:

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Capacitors (fF)
     - Ratio error
   * - mim_u12p35_r4_c8_abbaabba
     - 14693
     - 5066.2 and 5066.2
     - 0.0003 %
   * - mim_u10_r2_c6_babbab
     - 7214
     - 843.2 and 1686.9
     - 0.027 %
   * - mim_u5_r3_c5_acbca
     - 3906
     - 338.1, 168.9 and 338.0
     - 0.080 %
   * - mim_u2_r2_c6_babbab
     - 840
     - 44.91 and 89.77
     - 0.051 %
   * - mim_u2_r3_c5_acbca
     - 1554
     - 70.00, 34.99 and 70.01
     - 0.045 %
   * - mim_u2_r1_c3_bab
     - 482
     - 12.43 and 24.87
     - 0.003 %

Release 1 gave 0.33 % on the three-capacitor array of 5 um units, the worst
of its sweep, and missed the row on all three 2 um arrays (1.20 %, 1.29 % and
1.28 %).

With the shared rings, ``signoff run signoff/primitives.toml`` on commit
cb46224 ended in SIGNOFF PASS with DRC, LVS and extraction passing for all 45
cells, every row met and both faults caught. The groups of the shared rings
read, on the extracted netlists:

The mirrors of whole units were signed off with the rest of the sweep by
``signoff run signoff/primitives.toml`` on the tree of commit 4c6a631, which
ended in SIGNOFF PASS with DRC, LVS and extraction passing for all 48 cells.
Their errors at equal drain voltages stay far inside the row, but they are not
zero as in the split rows, because a unit alone at the end of an island has
more drain diffusion than a unit of a pair, which the extraction keeps. The
sigma comes from the 40 samples at tt of the same run, one figure for each
output of the cell.

.. list-table::
   :header-rows: 1

   * - Cell, group
     - Figure at tt / ss_cold_low / ff_hot_high
   * - ptap_shared_mirror_n_w2_l0p5_f2_r1_1_abab_mirror_n_w2_l1_f1_r1_4_abba, G0
     - ratio error 1.1e-9 / 1.0e-10 / 4.2e-10 %
   * - the same cell, G1
     - ratio error 2.0e-10 / 1.0e-10 / 1.0e-10 %
   * - nwell_shared_mirror_p_w2_l0p5_f2_r1_4_abab_cascode_p_w2_l2_f2_w2_l0p5_f2, G0
     - ratio error 3.0e-11 / 1.0e-10 / 5.7e-11 %
   * - the same cell, G1
     - rout 1905 / 1679 / 2408 Mohm
   * - ptap_shared_pair_n_w1_l4_f2_abba_baab_cascode_n_w1_l2_f2_w1_l1_f2, G0
     - imbalance 0 / 0 / 1.7e-10 %
   * - the same cell, G1
     - rout 402 / 404 / 385 Mohm

The cascodes give the rout of the same stacks in their own rings at every
corner. Over 1000 mismatch samples at tt (``signoff sim
signoff/primitives.toml mirror --corner tt --samples 1000``, and ``pair``
alike, on the same build) the groups and the same groups in their own rings
give a sigma of the signed ratio error of 10.5 % against 10.8 % for the 1:1
NMOS mirror,
6.63 % against 6.35 % for the 1:4 NMOS mirror and 7.67 % against 7.77 % for
the PMOS mirror, and an offset sigma of 2.58 mV against 2.52 mV for the pair.
The 40 samples of the sign-off run gave the pair 3.17 mV against 2.15 mV. Each
instance draws its own mismatch, and the 1000 samples show that gap to be the
spread of 40 samples.

   * - Cell
     - Area (um2)
     - Worst ratio error over the three corners
     - Sigma of the signed error, 40 samples at tt
   * - mirror_n_w0p5_l3p5_f1_r11_2_abba_s2
     - 533.2
     - 8.3e-5 % (tt)
     - 1.06 %
   * - mirror_p_w0p5_l1_f2_r1_1_abab
     - 51.4
     - 5.7e-4 % (ff_hot_high)
     - 9.36 %
   * - mirror_p_w0p5_l0p5_f1_r3_1_1_abba
     - 55.7
     - 2.7e-4 % (ff_hot_high)
     - 13.4 % and 10.9 %
   * - mirror_n_w1_l4_f1_r7_5_aab_baa_abb_baa_s4
     - 1057.6
     - 1.1e-4 % (ff_hot_high)
     - 0.412 %
   * - mirror_n_w0p5_l3p5_f1_r11_2_11_11_ddaaddc_bccaacc_addccaa_aaccddb_ccddaad_s2
     - 1459.9
     - 3.3e-4 % (ff_hot_high)
     - 1.18 %, 0.645 % and 0.718 %
   * - mirror_p_w0p5_l1_f2_r1_1_ab_ba
     - 73.9
     - 6e-11 %
     - 8.91 %

Random sizes
------------

``make sweep SEED=n COUNT=m`` draws ``m`` random legal sizes of every
generator from a fixed seed, builds them into build/sweep_n/, runs DRC and LVS
through ``signoff run --only drc,lvs`` on a configuration written there, and
prints the fraction of clean cells for each generator and in all. It is a
score and not a gate, and CI does not run it. MOS sizes are drawn from
W = 0.42 to 5 um and L = 0.15 to 8 um on the 5 nm grid with one to four
fingers, rings of 0.29 to 1 um around a mirror, pair or cascode of the
matching type, and MIM arrays of 2 to 20 um units, up to 6 by 8, with
palindromic column patterns of two or three capacitors. A size that a
generator refuses is drawn again.

The first run, ``make sweep SEED=7 COUNT=5`` on commit 36b78fc with the MIM
generator added, scored 13 of 30 clean. Every failure was an off-grid vertex:
an L of an odd number of 5 nm steps put the dummy gate heads between grid
points, and so did a ring width of an odd number of steps for the ring cuts.
Both were mended, and the 17 failing sizes are kept in tests/cases/sweep/.
``make cells`` builds them beside the sweep, and signoff/primitives.toml lists
them, so every sign-off run judges them again by DRC and LVS. On commit
0b16d04, ``make sweep SEED=7 COUNT=5`` and ``make sweep SEED=23 COUNT=5`` each
scored 30 of 30 clean.

Single devices are drawn with one to eight fingers and either body, and
copies with two to four devices of one to eight fingers each, since their
rows hold whole gates.

``make sweep`` draws shared rings of two or three groups of one kind, each a
mirror, pair or cascode of the ranges above, half of them at a spacing of 0.38 to 2 um
and half with a ring of 0.29 to 1 um. A throwaway script drew ten of them
from each of seeds 5 and 11 with this drawer alone and ran ``signoff run
--only drc,lvs`` and the layout check on them, on the tree of commit cb46224.
All 20 were clean.

Speed against Magic's generator
-------------------------------

``make bench-speed`` times HIBLIP generating every cell of cells/sweep.toml
and writing its GDS, SPICE and row files, inside one Python process, against
one Magic run that draws the same number of single nfet_01v8 and pfet_01v8
devices with guard rings through the kit's own generator (``magic::gencell ...
guard 1``) at the W, L and gate count of the sweep cells and writes each to
its own GDS. Magic's start-up is timed alone with an empty script.

The comparison is not like for like. Every HIBLIP cell is a whole primitive
with its dummies, straps, labels and ring, and the three MIM arrays alone draw
127 units, while Magic draws one transistor for each cell. The ratio tells how
long each tool takes over the sweep's list, not which generator is faster on
the same geometry.

A single run moves a lot on a shared machine (the first version, which ran
each side once, gave ratios from 3.1 to 6.5 over seven calls in a row), so
each side runs five times in one call, and ``--runs`` sets another count of
at least 2. The runs take
turns (HIBLIP, Magic's start-up, Magic's devices, then again), so a change of
load reaches both sides. The headline ratio is Magic's least time over
HIBLIP's least time, with and without the least start-up, and the ratios of
the runs taken in pairs give its spread. A ratio above 1 means HIBLIP is
faster. The call below is ``make bench-speed`` on commit 8f498fd, run on
2026-12-24:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Least
     - Greatest
   * - HIBLIP, 22 cells written
     - 0.210 s
     - 0.371 s
   * - Magic, start-up alone
     - 0.375 s
     - 0.520 s
   * - Magic, 22 devices, start-up included
     - 1.300 s
     - 1.806 s
   * - Magic / HIBLIP, run by run
     - 4.18
     - 6.40

From the least times the ratio is 6.18 with start-up and 4.39 without it
(0.924 s of drawing in Magic). Five more calls right after it gave least-time
ratios from 5.88 to 6.36 with start-up and from 4.00 to 4.67 without, while
their single runs gave ratios from 3.55 to 9.57. An independent timing of the
same scripts with ``date`` and ``/usr/bin/time``, taken on commit 36b78fc,
agreed with the printed times within a few per cent, so the ratio is neither
swapped nor off by two.

Pictures
--------

``make docs`` renders every cell of the sweep to doc/pictures/ with KLayout
and the kit's layer properties. The PNG files are generated and carry that
note in their text chunks, so they are never edited.

A picture keeps the aspect ratio of the cell with a 3 % margin. Its long side
is normally 480 px. A long strip, such as a mirror at L = 4 um or more, grows
in length up to 960 px to keep its short side at 120 px, and a cell more than
eight times as long as it is high, margin included, is drawn at 960 by 120 px
with room above and below. Labels are drawn at their pins in KLayout's default font, and we
take a label to need 14 px of height and 8 px a character. Where two labels
would come closer than 3 px, they are stacked 17 px apart in the order of
their pins, 8 px to the right of them, and each is joined to its pin by a
short white line. On the long mirrors this separates D0, D1 and G, which lie
0.46 um apart. A group of labels that does not fit into the height of the
picture stops ``make docs`` with an error.

A few of the pictures:

.. figure:: pictures/mirror_n_w2_l1_f1_r1_4_abba.png

   NMOS 1:4 mirror, W = 2 um, L = 1 um, one finger, ABBA, in its p-tap ring.

.. figure:: pictures/pair_p_w2_l0p5_f4_abba_baab.png

   PMOS differential pair in two rows, W = 2 um, L = 0.5 um, four fingers a
   side, ABBA/BAAB, in its n-well and n-tap ring.

.. figure:: pictures/mirror_n_w3_l12_f4_r1_1_abba.png

   Precision NMOS 1:1 mirror, W = 3 um, L = 12 um, four fingers, ABBA, at
   960 by 120 px with its drain and gate labels stacked.

.. figure:: pictures/cascode_n_w2_l4_f1_w1_l0p5_f3.png

   NMOS cascode stack, lower device W = 2 um, L = 4 um, one finger, upper
   device W = 1 um, L = 0.5 um, three fingers.

.. figure:: pictures/cascode_p_w2_l2_f2_w2_l0p5_f2_ptap_13x10p5.png

   P-tap guard ring around the PMOS cascode stack.

.. figure:: pictures/mim_u12p35_r4_c8_abbaabba.png

   MIM array of 4 by 8 units of 12.35 um in columns ABBAABBA, the two 5 pF
   capacitors of the biquad, with B's bus above and A's below.

.. figure:: pictures/mim_u5_r3_c5_acbca.png

   MIM array of 3 by 5 units of 5 um with three capacitors in columns ACBCA.
   A and C have their buses below, B above, and the other levels are BOT.

NMOS capacitor array
--------------------

.. code-block:: python

   from hiblip.moscap import moscap_array

   damping = moscap_array(w=4, l=4, rows=2, columns=4, assignment=["ABBA"] * 2)
   ratio = moscap_array(w=2, l=2, rows=2, columns=6, assignment=["BABBAB"] * 2)

The array places nfet_01v8 units of W by L um on a grid of ``rows`` by
``columns`` and assigns each unit to a capacitor by letter, one string a row
with the bottom row first. Capacitor A is port C0, B is C1 and so on. Every
unit has its source, drain and body on the bottom plate B, and its gate is the
top plate of its capacitor. The first example holds two capacitors of four
units each, the units of the damping capacitors that release 2 put on each W
node of the amplifier (The input cell, section Earlier sizings), and the
second a 1:2 pair.

The assignment follows the rules of the MIM array. It must fill the grid,
name two or more capacitors from A without a gap, keep one capacitor a column
and put every capacitor's centroid on the centre of the array, so the column
pattern reads the same from both ends (``ABBA``, ``BABBAB`` for 1:2,
``ACBCA`` for three capacitors). A column holds its capacitor in every row, so
the capacitors share their centroid in y as well.

Each row is a MOS row drawn by ``hiblip.mos.draw_row`` with every terminal on
B and a full dummy gate at each end, and a row of dummy gates below and above
the units closes the ring of dummy units. The gates of a dummy row are tied on
li1 to the terminals beside them. Every dummy therefore has its gate, source
and drain on B, and LVS drops it as shorted. Every gate of a unit has a poly
contact of its own above the diffusion.

A met2 track over each column takes a via from every gate in it and runs
through all rows to its capacitor's met3 bus, A below the array, B above, C
below A and so on. The buses are laid out as in the MIM array. Every
capacitor gets the same number of track positions of bus for each of its
columns, every level carries B bars beside its bus, and a B line continues
each track to the other side of the array. A B shield on met2 runs between
every two track positions, and a met2 comb beyond the deepest level at either
end ties the shields to the ring. Every unit thus sees the same metal,
whichever capacitor its neighbours belong to.

Below every row, and once more above the top dummy row, a p-tap stripe lies
under a met1 B strap that takes the terminals of the row and reaches the ring.
The stripes keep every unit within the 15 um of Magic's latch-up rule LU.2,
which the ring alone misses on the array of 4 um units once the buses push it
out. The stripe above the top row gives a track that leaves upwards as many
strap crossings as one that leaves downwards.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - C0 to Cn
     - gates of each capacitor's units, one met3 bus each
   * - B
     - sources, drains and body of every unit, the dummies, the shields, the
       tap stripes and the p-tap ring, on met1

The subcircuit lists one ``sky130_fd_pr__nfet_01v8`` a unit, with drain,
gate, source and body on B, its capacitor's port, B and B. The cell is named
from its parameters, for example ``moscap_w2_l2_r2_c6_babbab``, with ``_w``
and the ring width added when the ring is not 0.29 um wide. The generator
refuses a W under 0.42 um and an L under 0.41 um, because a track with its
via2 pad and the shield beside it must fit in half a gate pitch with m2.2
between them. It also refuses sizes that are off the grid, not finite or
beyond the layout coordinates, a grid whose buses would reach beyond them,
rows or columns that are not whole numbers of at least 1, an assignment that
breaks the rules above, a ring narrower than 0.29 um and a kit other than
sky130A.

We first drew a met2 strap for each capacitor along every row, joined by met3
columns at the sides, which would have allowed any two-dimensional
assignment. Every capacitor then paid one strap a row and its coupling to the
next strap, whatever its number of units, and the extracted ratio error of
units of W = L = 2 um was 1.0 % for 1:1 in ``ABBA`` over ``BAAB`` and 4.8 %
for 1:2 in three rows of ``BAB`` (``signoff sim`` on that version, which was
not committed). With a track over every column the wiring grows with the
units.

Layout check of the array
~~~~~~~~~~~~~~~~~~~~~~~~~

Two rules of ``hiblip.check`` serve the array. A row whose description says
``"terminals": "body"`` must have every diffusion terminal on the net of the
closed ring around it, so that a unit whose source or drain has come off the
bottom plate is reported ("the terminal at ... is not on the body net of its
ring"). Any other value of that key stops the check. A row described as
dummies alone (an order of ``d`` only) must have every inner gate shorted to
its source and drain ("the dummy gate at ... is not shorted to its source and
drain"). Its end gates are judged as the ends of any row, less the rules on
the row's gate and source nets, which a row with every gate on B cannot meet.

tests/cases/check_cases.py builds one case for each rule, a unit row whose
middle terminal has lost one grid step of its met1 column and a dummy row
whose li1 is cut one grid step wide on both sides of one gate's pad. The
patches body_net and dummy_row in tests/cases/rules_off switch each rule off
in a copy, and the tests show that its case is then reported clean.

The capacitor bench
~~~~~~~~~~~~~~~~~~~

benches/moscap.sp is written from the sweep by ``make bench``. It instantiates
each array once for each of its capacitors, drives that capacitor's gates from
a 1 V AC source at half the supply, holds the other gates at half the supply
and B at ground, and takes the capacitance from the imaginary part of the
current at 100 kHz. At tt half the supply is 0.9 V, about 0.4 V above the
threshold, so the units are in inversion. It prints ``cap_ff_nN_X`` for every
capacitor and one ``ratio_err_pct`` an array, the spread of capacitance a unit
between the largest and the smallest capacitor in per cent.

The bench is not listed in signoff/primitives.toml. ``signoff help spec`` says
that every value a deck prints under a name is judged, and the mirror and MIM
decks already print figures that no row names, which signoff accepts. But
signoff runs no bench whose figures no row uses. With the bench listed, a run
ends with the note "not run, as no row uses them: moscap", and the locked
limits have no row for ``moscap.ratio_err_pct``. tests/test_moscap.py runs
the bench on the schematic instead, and the figures after extraction below
come from ``signoff sim`` on a copy of the configuration with the bench added.

The unit follows from the kit's model. With TOXE = 4.148 nm, Cox is
8.325 fF/um2, and a unit of W = L = 2 um holds Cox W (L - 2 DLC) = 32.97 fF
with DLC = 9.88 nm, and 0.98 fF of overlap (CGSO = CGDO = 0.2449 fF/um on
either side), 33.95 fF in all. The bench gives 30.32 fF on the schematic at
tt, 0.893 of the hand figure, and 120.31 fF against 134.49 fF for a unit of
W = L = 4 um (0.895). The difference is the depth of the inversion charge
below the oxide, which the model includes. A test holds the ratio between 0.8
and 1.0, so a factor of two either way fails it (``pytest
tests/test_moscap.py`` on commit 608434f). Another test feeds ideal
capacitors 0.51 % apart in both orders, and three capacitors 0.2 % apart,
through the same measurement.

The cells of the sweep, with their areas from ``signoff run
signoff/primitives.toml`` on commit 608434f, which ended in SIGNOFF PASS with
DRC, LVS and extraction passing for all 48 cells, and their extracted
capacitors from ``signoff sim`` on the same build:

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Capacitors at tt (fF)
     - Ratio error at tt / ss_cold_low / ff_hot_high (%)
   * - moscap_w2_l2_r2_c4_abba
     - 487.8
     - 130.66 and 130.54
     - 0.095 / 0.097 / 0.094
   * - moscap_w2_l2_r2_c6_babbab
     - 708.0
     - 130.68 and 261.39
     - 0.0095 / 0.0097 / 0.0091
   * - moscap_w4_l4_r2_c4_abba
     - 1235.3
     - 496.17 and 496.28
     - 0.021 / 0.022 / 0.022
   * - moscap_w0p42_l0p415_r3_c5_acbca
     - 219.8
     - 18.56, 9.33 and 18.77
     - 1.13 / 1.15 / 1.12

A unit of W = L = 2 um carries 32.66 fF after extraction, 2.34 fF (7.7 %) more
than on the schematic, and a unit of W = L = 4 um 124.04 fF, 3.7 fF (3.1 %)
more. At the least size the wiring outweighs the gate. A unit of W = 0.42 um
and L = 0.415 um holds 1.41 fF on the schematic and 3.11 fF after
extraction, and its three-capacitor array is 1.1 % off, so a matched array
should use units well above the least size. The two sizes kept in
tests/cases/sweep (moscap_w2p57_l0p455_r1_c4_abba, 178.6 um2, and
moscap_w4p325_l1p16_r1_c6_aabbaa, 572.2 um2) are judged by DRC and LVS only.
Fifteen arrays drawn by the moscap_array drawer of ``hiblip_flow.sweep`` from
seeds 7, 23 and 41 (one to four rows, three to six columns, W from 0.44 to
4.425 um, L from 0.455 to 7.765 um) passed DRC, LVS and the layout check on
commit 608434f. The drawer takes W and L from the MOS ranges of ``make sweep``
with L from 0.41 um, and the column patterns of the MIM drawer up to four rows
of six columns.

.. figure:: pictures/moscap_w2_l2_r2_c6_babbab.png

   NMOS capacitor array of 2 by 6 units of W = L = 2 um in columns BABBAB,
   a 1:2 pair with C0's bus below and C1's above, between tap stripes and
   dummy rows in its p-tap ring.

.. figure:: pictures/mirror_n_w0p5_l3p5_f1_r11_2_abba_s2.png

   M3:M4 of the input cell, NMOS 11:2 of whole units of two gates of
   W = 0.5 um and L = 3.5 um, one island ending on the drain of M3 at the left.

.. figure:: pictures/mirror_n_w1_l4_f1_r7_5_aab_baa_abb_baa_s4.png

   The sinks MSY:MIE of the input cell, NMOS 7:5 of units of four gates of
   W = 1 um and L = 4 um, in four rows ``AAB/BAA/ABB/BAA`` joined by S and G
   columns on the left and the drain columns on the right.
