.. ----------------------------------------------------------------------
.. cc_pair.rst: datasheet of the pair tiles and the guard rings
.. ----------------------------------------------------------------------

===========================
Pair tiles and guard rings
===========================

1. Design
=========

A pair tile is a differential pair of sg13_lv_nmos or sg13_lv_pmos units
in the rows of the mirror's common-centroid pattern: A B over B A at
2x2, and ABBA, BAAB, BAAB, ABBA at 4x4. Each row has a dummy at each end
and the array has a dummy row below and above, with the dummies tied to
the body net. Tie strips run below and above the array and after every
second row, so that no row lies more than 20 um from one. An nmos pair
ties its body to VSS through substrate ties. A pmos pair sits in one
N-well drawn under the whole tile and tied to VDD through well ties,
because the units' own wells do not reach across the track channels.

The tracks of each row are mirrored about S (DA, GA, S, GB, DB) and
swapped on odd rows, and the straps put the body net on both sides of
each drain and gate, so that both sides of the pair see the same wiring.

tiles::pair_sizing takes a design point of device, size, drain current
of each side and unit length, picks the widest unit of that length, and
gives each side half the slots. The 4x4 pairs carry four times the
current of the 2x2 pairs, so both sizes sit at one IC.

A guard ring is drawn by tiles::guard_ring around everything drawn so
far in a tile: a closed ring of substrate tie (nmos tiles, net VSS) or
of N-well tie in an N-well that covers the ring and the tile (pmos
tiles, net VDD), 1.0 um outside the tile and 0.3 um wide, with its
contact and Metal1 all round. The tile's strap of the ring's net runs
down to the ring, so the ring joins the net in metal as well as through
the substrate or well. A ringed tile is the same tile drawn with the
ring, under the name NAME_ring, and has the same ports and netlist.

2. Ports
========

The table below lists the ports of the pair tiles. The ringed mirror
keeps the mirror's ports (IIN IOUT VCASC VDD VSS).

.. list-table::
   :header-rows: 1

   * - Port
     - nmos pair
     - pmos pair
   * - DA, DB
     - drains of sides A and B
     - drains of sides A and B
   * - GA, GB
     - gates of sides A and B
     - gates of sides A and B
   * - S
     - joined sources
     - joined sources
   * - VSS or VDD
     - VSS, body, dummies and ties
     - VDD, body, N-well, dummies and ties

3. Sizes
========

The table below gives the design point of each pair and the offset that
the kit's mismatch model predicts. The model gives each instance a
threshold shift of 3.9 mV (nmos) or 2.2 mV (pmos) over sqrt(W L in um2)
and a current factor shift of 0.5 % or 0.33 % over sqrt(W L). The
estimate takes the units of a side as averaging and adds the current
factor term, divided by gm/ID at the design IC, in quadrature.

.. list-table::
   :header-rows: 1

   * - Cell
     - Unit (W / L, um)
     - Units a side
     - I_D a side
     - IC
     - gm/ID
     - Estimate of sigma
   * - cc_pair_nmos_2x2
     - nmos_w4_l2 (4 / 2)
     - 2
     - 2 uA
     - 0.65
     - 21.9 /V
     - 1.38 mV
   * - cc_pair_nmos_4x4
     - nmos_w4_l2 (4 / 2)
     - 8
     - 8 uA
     - 0.65
     - 21.9 /V
     - 0.69 mV
   * - cc_pair_pmos_2x2
     - pmos_src (2 / 2)
     - 2
     - 2 uA
     - 4.30
     - 12.1 /V
     - 1.11 mV
   * - cc_pair_pmos_4x4
     - pmos_src (2 / 2)
     - 8
     - 8 uA
     - 4.30
     - 12.1 /V
     - 0.55 mV

4. Measured figures
===================

The benches pair_2x2 and pair_4x4 hold both drains of a pair at one
voltage, run the pair on a tail of twice its design current, and step
the gate of side B by up to 20 mV either way. offset_mv is the step at
which the two drain currents first cross, interpolated between the
steps of 0.1 mV. The pmos inputs sit at the OTA's 0.35 V common mode and
the nmos inputs at VDD / 2. The pmos pair, which draws the OTA's input
pair, gives the stretch rows, and the nmos pair's offset is printed
beside it as offset_nmos_mv.

The figures below come from `make check` on commit d90229a, on the
layouts extracted with wire resistance and capacitance, with 40
fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sigma of offset, 40 samples
     - Estimate
     - Stretch row
     - Area
   * - cc_pair_pmos_2x2
     - 0.78 mV
     - 1.11 mV
     - 3 mV
     - 498.1 um2
   * - cc_pair_pmos_4x4
     - 0.60 mV
     - 0.55 mV
     - 1.5 mV
     - 1028.2 um2
   * - cc_pair_nmos_2x2
     - 1.48 mV
     - 1.38 mV
     -
     - 616.2 um2
   * - cc_pair_nmos_4x4
     - 0.70 mV
     - 0.69 mV
     -
     - 1279.0 um2

Three of the four lie within 10 % of the estimate. The 2x2 pmos pair
reads 30 % low. The same deck on its schematic netlist with seeds 1 to
100, in a run outside the committed tests while the tile was drawn, gave
1.21 mV for the pmos pair and 1.36 mV for the nmos pair, so the low
figure is the spread of 40 samples rather than the layout. tests/test_pair.tcl reads 1.16 mV over
40 seeds on the schematic netlist and 4.60 mV on a copy whose units are
drawn 0.5 um by 0.5 um, past the 3 mV row.

The ringed tiles add the areas below. Their netlists and rows are those
of the tiles inside them, and no bench runs on them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
   * - cascode_mirror_2x2_ring
     - 1373.9 um2
   * - cascode_mirror_4x4_ring
     - 2549.3 um2
   * - cc_pair_nmos_2x2_ring
     - 758.0 um2
   * - cc_pair_nmos_4x4_ring
     - 1484.9 um2
   * - cc_pair_pmos_2x2_ring
     - 652.5 um2
   * - cc_pair_pmos_4x4_ring
     - 1248.1 um2

5. Checks
=========

In the run of section 4, every pair and ringed tile passed signoff's
DRC, LVS and extraction, the kit's KLayout LVS deck in strict port mode,
the project's LU.b and wide-metal scripts, and the project's rule check
(rules/tile_check.py). The rule check found every array with a dummy at
each row end and a dummy row below and above, the units of the two sides
with one centroid, and each ringed tile inside one closed ring. Its
tests fail copies of the tiles built with the ring left out, with a
dummy row or a row-end dummy left out, and with two source units of the
mirror swapped.

6. Grid form
============

A pair of other sizes than 2x2 and 4x4 is drawn by the grid form of
tiles::cc_pair, which a sizing takes when it carries a grid in its pair
entry in place of n. Each side's units are placed in a grid of any
rows and columns by tiles::cc_grid, in pairs mirrored through the
array's centre, so that both sides share one centroid, and the array
is drawn by tiles::array_band inside the guard ring of tiles::array_tile.
An optional tail array lies below the pair, in the same ring, with its
gate on the port VT and its drain on S. The tracks of a pair row are
those of section 1 (mirrored about S and swapped on odd rows), and the
tie strips inside an array lie at an odd count of rows from its nearer
edge, so that they are symmetric about the centre row. The tile is named
NAME_ring and must be called with the ring of its kind (well for pmos,
substrate for nmos). The table below lists the entries of the sizing
dict.

==========  ======================================================================
Entry       Content
==========  ======================================================================
cell        the tile's name, to which _ring is added
kind        nmos or pmos
pair        unit (a kit transistor unit of the kind's device), count (units a
            side) and grid (rows and columns)
tail        optional: unit, count and grid of the tail device
==========  ======================================================================

The ports are DA, DB, GA, GB, S and the body net, as in section 2, with
VT when the tail is drawn. Every entry is checked before a cell is
drawn. A sizing with both n and a pair grid, or with neither, is
refused, as are a missing unit, count or grid, a unit of the other
device, a count that is not a whole number above zero, a grid that is
not two whole numbers above zero, units that do not fit the grid, and
counts that no grid centres (odd counts on both sides need odd rows and
columns of at least 3). tests/test_ota_layout.tcl holds a case of each.

The ota's input pair is the one pair drawn in the grid form so far: 20
units of pmos_w2_l1 a side in 4 x 10 over a tail of 37 units in 4 x 10
(OTA, section 7). rules/tile_check.py passes its tile, ota_pair_ring,
with the centroids of both sides within 0.000 um and a closed well ring
around its 144 devices (``make rules`` on commit af88f7e), and fails a
copy built with the first A and B units of the pair's lowest row
swapped (tests/test_tile_check.tcl, tile_check_ota_pair_swapped.patch).
The 2x2 and 4x4 tiles keep their n form, and their GDS on af88f7e has
no shape that differs from the GDS built on commit 942201a, before the
grid form was added (an XOR of every layer of each of the 22 tiles of
signoff/tiles.toml).
