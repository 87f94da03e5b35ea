.. ----------------------------------------------------------------------
.. cap_array.rst: datasheet of the capacitor array tiles
.. ----------------------------------------------------------------------

===========================
Capacitor array tiles
===========================

1. Design
=========

A capacitor array is a grid of cap_cmim units of one size, each unit a
5 x 5 um MIM capacitor between a Metal5 bottom plate and the TopMetal1
contact of its top plate. tiles::cap_array takes any list of capacitors
as unit counts (6:1 for an integrator, 1:1 for the test arrays) and
places them so that every capacitor has its centroid at the centre of
the grid. The cells of the grid are taken in pairs mirrored through the
centre, nearest the centre first, and each pair goes to the capacitor
with the largest share of its pairs still to place. A capacitor with an
odd count takes the centre cell, which only a grid of odd rows and odd
columns has. The grid sits inside a full ring of dummy units, a dummy at
each end of every row and a dummy row below and above, whose plates are
joined to VSS. A substrate tie strip runs below and above the ring, so
that VSS is also the substrate under the plates.

Each unit brings both plates down to Metal1 stubs at its lower edge
through a via stack outside the plate. The bottom plate's Via4 sits on
a Metal5 tab 1.8 um below the MIM (MIM.i asks for 0.81 um), and the top
plate's TopVia1 sits at the end of a TopMetal1 tab 1.66 um below the MIM
contact (Magic's rule asks for 1.117 um). The stubs reach
Metal2 tracks under the row, which run to Metal3 straps right of the
array. The straps are ordered A_BOT, A_TOP, VSS, B_TOP, B_BOT, and the
tracks of a row take the same order, reversed on every second row, so
that each top plate runs between its own bottom plate and VSS. An
earlier order with both bottom tracks beside the A_TOP track put 4 fF
more coupling on A than on B and a ratio error of 4.5 % on the 2x2 array,
in `signoff sim signoff/tiles.toml caps_2x2` on an uncommitted draft of
the tile.

2. Ports
========

The table below lists the ports of the two test arrays. An array of
more capacitors has a TOP and a BOT port for each, then VSS.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - A_TOP, B_TOP
     - top plates (TopMetal1), the plates that an integrator's virtual ground takes
   * - A_BOT, B_BOT
     - bottom plates (Metal5)
   * - VSS
     - dummy plates, tie strips and substrate

3. Sizes
========

cap_cmim has a mismatch of 1 % / sqrt(area in um2) for each instance, so a
25 um2 unit spreads by 0.2 %. The ratio of two capacitors of n units each
then spreads by 0.2 % sqrt(2 / n). The table below gives the estimate
beside the limit of each sigma row. The unit was chosen so that the 2x2
array keeps a factor of 1.5 to its row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units a capacitor
     - Grid with its ring
     - Estimate of sigma
     - Limit
   * - caps_2x2
     - 2
     - 4 x 4
     - 0.20 %
     - 0.3 %
   * - caps_4x4
     - 8
     - 6 x 6
     - 0.10 %
     - 0.15 %

The model gives a unit 25 um2 x 1.5 fF/um2 + 20 um x 0.04 fF/um =
38.3 fF. tests/test_caps.tcl reads 76.60 fF for each capacitor of two
units on the schematic netlist, the hand figure to four digits.

4. Measured figures
===================

The figures below come from `make check` on commit b5869e9, on the
layouts extracted with wire resistance and capacitance, at the five tile
corners. The bench drives both bottom plates from one AC source at 1 MHz
and holds each top plate at VDD / 2 through a source whose current gives
that capacitor. Every row holds at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - caps_2x2
     - caps_4x4
     - Limit
   * - ratio_error_pct, worst of five corners
     - 0.0193 %
     - 0.0098 %
     - 0.5 %
   * - sigma of ratio_signed_pct, 40 samples at tt
     - 0.146 %
     - 0.090 %
     - 0.3 %, 0.15 %
   * - capacitance of A at tt
     - 88.98 fF
     - 338.64 fF
     -
   * - area
     - 1436.3 um2
     - 3026.9 um2
     -
   * - wiring capacitance (signoff pex)
     - 72.0 fF
     - 185.7 fF
     -

The extracted capacitance of A lies 12.4 fF (2x2) and 32.2 fF (4x4)
above its units, mostly the coupling of each top plate's tab and stub to
its own bottom plate. That part dilutes the units' mismatch, which is
why the measured sigma of the 2x2 array lies below the estimate of
section 3. On the schematic netlist, where the units stand alone, 40
seeds gave 0.235 % in the same test run.

tests/test_caps.tcl shows that both figures can fail. A copy of the 2x2
schematic netlist with one unit of B joined to A reads a ratio error of
200 %, and a copy with 1.2 um square units reads a sigma of 0.98 % over
40 seeds.

5. Checks
=========

Both arrays pass signoff's DRC (the kit's KLayout deck), LVS and
extraction, the kit's KLayout LVS deck in strict port mode, and the
project's LU.b and wide-metal scripts, in the run of section 4. The
dummy units have both plates on VSS, so both LVS runs drop them.
Magic's full DRC reports MIM.e on the unit leaf, at the TopMetal1 tab
that joins the top plate, which its rule takes as unrelated metal. That
test stands as a listed miss in tests/misses. The project's rule check
(rules/tile_check.py) found both arrays with a dummy at each row end, a
dummy row below and above, and one centroid for A and B, in `make check`
on commit d90229a, and tests/test_tile_check.tcl fails copies of both
arrays built without the top dummy row.
