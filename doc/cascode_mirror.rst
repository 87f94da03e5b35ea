.. ----------------------------------------------------------------------
.. cascode_mirror.rst: datasheet of the cascode mirror tiles
.. ----------------------------------------------------------------------

===========================
Cascode mirror tiles
===========================

1. Design
=========

cascode_mirror is a 1:1 low-voltage cascode current mirror of
sg13_lv_nmos. The input source device M1 and the output source device M2
sit in one common-centroid array, and the input cascode MC1 and the output
cascode MC2 in a second one above it. A shorted dummy closes every row at
each end, and a row of shorted dummies of the array's own unit lies below
and above each array. A substrate tie strip runs below and above each
array and after every second row inside it. The tile proc checks that no
device row lies further than the kit's latch-up distance of 20 um from a
tie strip. The largest distance is 14.5 um in the 2x2 tile and 11.9 um in
the 4x4.

The gates of M1 and M2 (net VG) are driven from the input node through a
follower MF, which runs on a diode-connected sink MK of one source unit.
The input node therefore stands a follower's VGS above VG. With the gates
tied straight to the input node, as in the plain low-voltage mirror, the
input cascode keeps only VGS(M1) less VDS(M1) of drain-source voltage.
At fast_hot_low the threshold is so low that this falls 2 to 3 U_T short
of the cascode's own saturation voltage for any source IC up to 30, and
at slow_hot it falls about 1 U_T short at IC 10. The follower adds 0.2 to
0.4 V. MK sits in a row of its own below the source array and MF in a row
above the cascode array, each between two dummies. Neither carries the
mirrored current, so their mismatch does not enter the ratio.

The Metal2 tracks of the source drains D1 and D2, and of IIN and IOUT in
the cascode rows, trade places on every other row, and both tracks of a
pair run on to the further of their two straps. The Metal3 straps of D1
and D2 each run between two VSS straps. The two branches thus see the
same wiring. The layout and the SPICE subcircuit are written by the proc
tiles::cascode_mirror from one placement.

2. Ports
========

The ports are labelled on Metal3 straps at the top edge of the tile.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - IIN
     - input
     - input current, into the drain of MC1 and the gate of MF
   * - IOUT
     - output
     - mirrored current, from the drain of MC2
   * - VCASC
     - input
     - cascode gate voltage
   * - VDD
     - supply
     - drain of the follower MF, which draws the current of one source unit
   * - VSS
     - supply
     - sources of M1, M2 and MK, dummies and substrate ties

The input node sits at 0.66 V (fast_hot_low) to 0.99 V (slow_cold, VDD
1.08 V) in the EKV estimate of lib/tiles/sizes.tcl, and at 0.93 V in the
slow_cold simulation of the extracted 2x2 tile. A current source feeding
IIN at slow_cold has about 0.15 V of headroom.

3. Sizes
========

tiles::mirror_sizing takes a design point of drain current, ratio N:M and
the lengths of the source devices, the cascodes and the bench's replica.
It picks the narrowest unit of the kit's family at the source length and
the widest at the cascode length, and sets IC from the I_spec,sq table.
At each of the five locked corners, with that corner's I_spec,sq, n and
gate voltage at IC = 1, and the current sized at tt, it then checks that
M1, MC1 and MF each keep U_T v_dssat = U_T (sqrt(4 IC + 1) + 3) of
drain-source voltage, and refuses the design point otherwise. The table
below gives the design points and devices.

.. list-table::
   :header-rows: 1

   * - Cell
     - Design point
     - Source device (each)
     - Cascode (each)
     - MK, MF
     - Dummies
   * - cascode_mirror_2x2
     - 7.704 uA, 1:1, L 2 / 1 um, replica 5 um
     - 2 units of 1/2 um, IC 10
     - 2 units of 4/1 um, IC 1.29
     - 1/2 um, 4/1 um at 3.85 uA
     - 28
   * - cascode_mirror_4x4
     - 30.816 uA, 1:1, L 2 / 1 um, replica 5 um
     - 8 units of 1/2 um, IC 10
     - 8 units of 4/1 um, IC 1.29
     - 1/2 um, 4/1 um at 3.85 uA
     - 44

The table below gives the drain-source voltage of each checked device
over its v_dssat, both in U_T, as the sizing estimates them at each
corner. The two sizes give the same figures because they run at the same
current density. The smallest margin is that of the source devices at
slow_cold, 0.06 U_T.

.. list-table::
   :header-rows: 1

   * - Corner
     - M1
     - MC1
     - MF
   * - tt
     - 10.01 / 9.40
     - 22.44 / 5.48
     - 29.30 / 5.48
   * - slow_hot
     - 10.36 / 9.51
     - 15.19 / 5.51
     - 17.38 / 5.51
   * - slow_cold
     - 9.96 / 9.90
     - 39.48 / 5.68
     - 29.00 / 5.68
   * - fast_cold
     - 10.08 / 9.53
     - 28.95 / 5.53
     - 45.74 / 5.53
   * - fast_hot_low
     - 10.26 / 9.17
     - 8.98 / 5.38
     - 20.29 / 5.38

4. Bias
=======

In the benches VCASC comes from a diode-connected sg13_lv_nmos replica of
0.715/5 um fed with 3.85 uA, sized by tiles::mirror_sizing so that the
cascodes hold the source devices 0.6 U_T above their v_dssat at tt. A
replica of the cascode's own 1 um length runs at IC 30 and up, where
mobility reduction bends its VGS away from the EKV form. Such a replica
held the source drains at 13.5 U_T at slow_cold, 3.6 U_T above the
estimate, and left early_v at 5.6 V there. The 5 um replica tracks within
about 1 U_T. The replica is a bench device and is not part of the tile.

5. Measured figures
===================

The figures below come from `signoff run signoff/tiles.toml` within
`make check` on commit f021ab9, on the layouts extracted with wire
resistance and capacitance, at the five corners of
signoff/tiles.limits.toml, with the output swept from 0 V to VDD. The
tile sign-off report (Tile sign-off, cascode mirrors, sections 3 and 5)
keeps them with the C-only figures of the run before. Each figure takes
v_dssat of the source device and of the cascode at that corner's IC, for
the current sized at tt. The compliance ratio is the lowest output
voltage at which the output current lies within 1.832 % of the straight
line fitted to its upper half, over U_T (v_dssat(src) + v_dssat(cas)).
early_v is I_out / (dI_out/dV_out) at V_out = U_T (v_dssat(src) +
v_dssat(cas)), the rule's compliance. The ratio error is taken at VOUT =
VDD / 2. Each cell of the table gives the 2x2 figure, then the 4x4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Compliance ratio (max 1.25)
     - early_v, V (min 20)
     - Ratio error, % (max 1)
   * - tt
     - 0.684, 0.686
     - 29.9, 29.6
     - 0.21, 0.21
   * - slow_hot
     - 0.678, 0.679
     - 36.6, 36.3
     - 0.34, 0.34
   * - slow_cold
     - 0.683, 0.685
     - 29.1, 28.7
     - 0.45, 0.45
   * - fast_cold
     - 0.700, 0.702
     - 23.8, 23.5
     - 0.08, 0.08
   * - fast_hot_low
     - 0.686, 0.687
     - 32.4, 32.2
     - 0.10, 0.10

The compliance ratio says where the source device leaves its own 1.832 %
point, not where the cascode saturates. A cascode in triode still passes
the source device's current, so the ratio stays near v_dssat(src) /
(v_dssat(src) + v_dssat(cas)) = 0.63 whatever the cascode does, and a
tile with shorted cascodes would still meet it. early_v sees the cascode.
On copies of the 2x2 schematic netlist at tt, tests/test_early_cases.tcl
reads 30.1 V for the unbroken copy, 3.5 V with both cascodes shorted and
6.8 V with 0.5 um wide cascodes.

tests/compliance_hand.tcl (run by `make check`) compares early_v at tt
with an estimate from two single-device simulations at the drain-source
voltages that the sizing gives, R_out = r_o1 (1 + (gm2 + gmb2) r_o2) +
r_o2 times I_D. In the same run the estimate was 40.6 V (2x2) and
41.9 V (4x4) against 29.9 V and 29.6 V measured, which lie 26 % and 29 %
below it, inside the 35 % that the check allows. The estimate reads high because the replica holds the source
drains slightly higher in the simulation than in the EKV estimate, which
leaves the output cascode less drain-source voltage at the measured
point.

6. Mismatch
===========

The sigma rows run 40 mismatch samples of each tile at tt with fixed
seeds. The measured sigma below is that of the run of section 5. The kit's mismatch model gives each instance a threshold shift of
3.9 mV / sqrt(W L in um2), a mobility factor of 0.5 % / sqrt(W L) and
width and length shifts of 4 nm and 2 nm. The estimate below takes the
units of each source device as averaging, gm/ID = 8.57 /V at IC 10, and
leaves out the cascodes, whose mismatch is divided by their gain.

.. list-table::
   :header-rows: 1

   * - Cell
     - sigma of VT difference
     - Estimate of sigma
     - Measured sigma, 40 samples
     - Limit
   * - cascode_mirror_2x2
     - 2.76 mV
     - 2.42 %
     - 2.48 %
     - 3 %
   * - cascode_mirror_4x4
     - 1.38 mV
     - 1.21 %
     - 1.07 %
     - 1.5 %

7. Capacitance of the matched nodes
===================================

The source drains D1 and D2 are the nodes whose capacitance must match
for the two branches to settle alike. The table below gives their
capacitance as printed by `make caps` on commit b53adce, from Magic's
extraction of each built tile with coupling capacitance and without
resistance. The VSS column includes the substrate, which the tie strips
join to VSS, the D1 to D2 column is the coupling between the two, and
the last column holds every other net (VG among them).

.. list-table::
   :header-rows: 1

   * - Cell
     - Node
     - Total (fF)
     - To VSS (fF)
     - To IIN (fF)
     - To IOUT (fF)
     - To VCASC (fF)
     - D1 to D2 (fF)
     - Other (fF)
   * - cascode_mirror_2x2
     - D1
     - 29.98
     - 20.53
     - 0.32
     - 1.79
     - 2.26
     - 4.53
     - 0.54
   * - cascode_mirror_2x2
     - D2
     - 29.95
     - 20.43
     - 1.81
     - 0.30
     - 2.27
     - 4.53
     - 0.60
   * - cascode_mirror_4x4
     - D1
     - 69.47
     - 36.14
     - 2.08
     - 5.79
     - 7.54
     - 16.03
     - 1.90
   * - cascode_mirror_4x4
     - D2
     - 69.42
     - 35.78
     - 5.81
     - 2.05
     - 7.54
     - 16.03
     - 2.21

The totals of D1 and D2 agree within 0.1 % and their parts to VSS within
1 %. The IIN and IOUT columns do not agree between D1 and D2 (0.32
against 1.81 fF to IIN in the 2x2 tile). The difference is 1.5 fF, 5 %
of the total, and its cause in the routing has not been traced.

8. Cascode current sources
==========================

The source tiles draw two cascode current sources for the OTA's folding
and output stages, where a booster must drive each branch's cascode
gate on its own. The source array of both branches shares the gate VB,
and the cascode array has a gate for each branch (VC1, VC2). Both
arrays follow the mirror's pattern and edge: common-centroid rows
between a dummy at each row end and a dummy row below and above, with
tie strips below, above and inside. A pmos tile sits in one N-well tied
to VDD. The ringed variants are the same tiles inside a guard ring.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - D1, D2
     - drains of the two branches' cascodes (the outputs)
   * - VB
     - gates of both branches' source devices
   * - VC1, VC2
     - cascode gates of branch 1 and branch 2
   * - VSS or VDD
     - the rail of the sources, body, dummies and ties

tiles::sources_sizing takes the design point of each tile: device,
size, drain current of each branch, ratio (1:1 only), the lengths of the
sources, the cascodes and the bench's replica, and the headroom, the
least voltage that the block leaves across source and cascode together.
At every locked corner the replica sets the source devices' drains, and
the cascode keeps what remains of the headroom. The sizing is refused
unless both keep U_T v_dssat there. The table below gives the built
design points, with the IC of each device at tt and the least margin
over the five corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - Source units a branch
     - Cascode units a branch
     - I_D a branch
     - IC of source, cascode
     - Headroom
     - Least margin
   * - cascode_sources_nmos_2x2
     - 2 nmos_src (1 / 2 um)
     - 2 nmos_cas (4 / 1 um)
     - 2 uA
     - 2.60, 0.33
     - 0.45 V
     - 0.03 U_T at slow_cold
   * - cascode_sources_nmos_4x4
     - 8 nmos_src
     - 8 nmos_cas
     - 8 uA
     - 2.60, 0.33
     - 0.45 V
     - 0.03 U_T at slow_cold
   * - cascode_sources_pmos_2x2
     - 2 pmos_src (2 / 2 um)
     - 2 pmos_w2_l1 (2 / 1 um)
     - 2 uA
     - 4.30, 2.09
     - 0.45 V
     - 0.16 U_T at fast_hot_low
   * - cascode_sources_pmos_4x4
     - 8 pmos_src
     - 8 pmos_w2_l1
     - 8 uA
     - 4.30, 2.09
     - 0.45 V
     - 0.16 U_T at fast_hot_low

Each bench feeds VB from one diode-connected source unit and each
cascode gate from its own diode-connected 5 um replica, all at the
current of one unit, and sweeps both drains together from the sources'
rail across VDD. early_v is read for each branch at the rule's
compliance, U_T (v_dssat,src + v_dssat,cas) from the rail, and the worse
branch is reported. ratio_signed_pct is the error of branch 2 against
branch 1 at VDD / 2. No locked row takes these figures, so `signoff run`
leaves the benches out and `make sources` runs them. The figures below
come from `signoff sim signoff/tiles.toml` at the five corners and with
40 samples at tt, on commit a237bce, on the layouts extracted with wire
resistance and capacitance.

.. list-table::
   :header-rows: 1

   * - Corner
     - early_v, nmos 2x2 / 4x4 (V)
     - early_v, pmos 2x2 / 4x4 (V)
   * - tt
     - 20.4 / 20.3
     - 66.9 / 66.8
   * - slow_hot
     - 21.7 / 21.7
     - 91.7 / 91.6
   * - slow_cold
     - 16.8 / 16.8
     - 40.9 / 40.8
   * - fast_cold
     - 18.6 / 18.5
     - 38.9 / 38.9
   * - fast_hot_low
     - 23.3 / 23.3
     - 91.1 / 91.0

.. list-table::
   :header-rows: 1

   * - Cell
     - Sigma of ratio_signed_pct, 40 samples
     - Worst early_v over the samples
   * - cascode_sources_nmos_2x2
     - 4.97 %
     - 17.2 V
   * - cascode_sources_nmos_4x4
     - 2.29 %
     - 17.4 V
   * - cascode_sources_pmos_2x2
     - 1.01 %
     - 63.6 V
   * - cascode_sources_pmos_4x4
     - 0.53 %
     - 64.4 V

The nmos sources fall below the mirror's 20 V mark at slow_cold and
fast_cold, and their sizing margin at slow_cold is 0.03 U_T, so the
replica holds the source devices at the edge of saturation there. A
cascode of L = 2 um raised early_v at tt and the hot corners but gave
12.7 V at slow_cold, in a `signoff sim` of an uncommitted design point,
and a higher current left the cascode short of its v_dssat at slow_hot.
The nmos source devices run at IC 2.6, where gm/ID is 13 /V against the
mirror's 8.6 /V at IC 10, so their threshold mismatch of 2.76 mV between
branches alone gives 3.8 % of current mismatch at 2x2, against the
4.97 % measured. The OTA's folding
sources will need larger units or a lower gm/ID than these test design
points.

tests/test_sources.tcl checks the sizing, including a pmos design point
with 0.425 V of headroom, which is refused at slow_hot alone, the bench
parameters against the sizing, and the post-processing with branches
just above and just below 20 V in both orders. rules/tile_check.py
passes all eight source tiles, and fails copies built with two source
units swapped (tests/test_tile_check.tcl).

9. Grid form of the source tiles
================================

Source tiles of other sizes than 2x2 and 4x4 are drawn by the grid form
of tiles::cascode_sources, which a sizing takes when its src entry
carries a grid in place of n. The source and the cascode array each
take their own unit, unit count a branch and grid of rows and columns.
tiles::cc_grid places each branch's units in pairs mirrored through the
array's centre, or, for odd counts in a grid of odd rows and columns,
three single units around a dummy centre whose offsets add up to zero,
so that both branches share one centroid. tiles::array_band draws each
array, the sources below the cascodes, and tiles::array_tile draws the
tile inside the guard ring of its kind, under the name NAME_ring. The
tracks are those of the n form, with the nets of the two branches
swapped on odd rows, and each cascode row has a track for each cascode
gate. The table below lists the entries of the sizing dict.

==========  ======================================================================
Entry       Content
==========  ======================================================================
cell        the tile's name, to which _ring is added
kind        nmos or pmos
src         unit (a kit transistor unit of the kind's device), count (units a
            branch) and grid (rows and columns) of the source devices
cas         the same of the cascodes
==========  ======================================================================

The grid form has the ports of section 8 and the two nodes between
source and cascode, given in the table below, because the OTA's folding
nodes leave the tile.

==========  ======================================================================
Port        Net
==========  ======================================================================
X1, X2      drains of the source devices and sources of the cascodes, branch 1
            and branch 2
==========  ======================================================================

Every entry is checked before a cell is drawn, with the refusals of the
pair's grid form (Pair tiles and guard rings, section 6), and the call
must name the ring of the kind (substrate for nmos, well for pmos).
tests/test_ota_layout.tcl holds the refused cases and checks the
devices of both built tiles of the OTA. The OTA's folding sources
(ota_nsources_ring: 82 nmos_w4_l5 a branch in 8 x 21 under 27 nmos_w4_l2
in 3 x 19) and output sources (ota_psources_ring: 31 pmos_w2_l1 in 3 x
21 under 61 pmos_w2_l1 in 5 x 25) are drawn in this form. ``make rules``
on commit af88f7e passes both with the centroids within 0.000 um and a
closed ring around their 335 and 304 devices. No bench runs on them
apart from the OTA's own (OTA, section 8). The 2x2 and 4x4 tiles keep
the n form, and their GDS on af88f7e has no shape that differs from the
GDS built on commit 942201a.
