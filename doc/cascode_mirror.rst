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
cascode MC2 in a second one above it. The gates of M1 and M2 are tied to
the input node, so that the output can swing down to the sum of the two
saturation voltages. A shorted dummy closes every row at each end, and a
row of shorted dummies of the array's own unit lies below and above each
array. A substrate tie strip runs below and above each array and after
every second row inside it. The tile proc checks that no device row lies
further than the kit's latch-up distance of 20 um from a tie strip. The
largest distance is 14.5 um in the 2x2 tile and 11.9 um in the 4x4.

The Metal2 tracks of the source drains D1 and D2, and of IIN and IOUT in
the cascode rows, trade places on every other row, and both tracks of a
pair run on to the further of their two straps. The Metal3 straps of D1
and D2 each run between two VSS straps. The two branches thus see the
same wiring. The layout and the SPICE subcircuit are written by the proc
tiles::cascode_mirror from one placement.

The source devices are sized for IC 10 and the cascodes for about IC 1.3.
The lower cascode IC keeps the input cascode in saturation. Its
drain-source voltage is the gate voltage of M1 less the drain voltage of
M1, and with equal devices at a low IC that difference falls below the
cascode's own saturation voltage at slow_hot, where the threshold is
lowest and U_T largest. The two cascodes then run at different gate
overdrives, and the drain voltages of M1 and M2 part.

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
     - input current, into the drain of MC1 and the gates of M1 and M2
   * - IOUT
     - output
     - mirrored current, from the drain of MC2
   * - VCASC
     - input
     - cascode gate voltage
   * - VSS
     - supply
     - sources of M1 and M2, dummies and substrate ties

3. Sizes
========

Each tile is built from two leaf units of the kit file. The table below
gives the devices of each size, as written by lib/tiles/sizes.tcl from the
first I_spec,sq estimate (0.770 uA at L = 2 um and 0.749 uA at L = 1 um,
sg13_lv_nmos, tt).

.. list-table::
   :header-rows: 1

   * - Cell
     - Source device (each)
     - Cascode (each)
     - Drain current
     - Dummies
   * - cascode_mirror_2x2
     - 2 units of 1/2 um, W/L = 1, IC 10
     - 2 units of 4/1 um, W/L = 8, IC 1.29
     - 7.70 uA
     - 24
   * - cascode_mirror_4x4
     - 8 units of 1/2 um, W/L = 4, IC 10
     - 8 units of 4/1 um, W/L = 32, IC 1.29
     - 30.8 uA
     - 40

4. Bias
=======

The cascode gate must hold the source devices at U_T v_dssat(IC 10) =
U_T (sqrt(41) + 3) = 9.40 U_T, which is 0.244 V at 27 C and 0.323 V at
125 C. In the benches an ideal loop holds the input source drain at that
voltage, standing in for the high-swing bias cell of the modulator, which
is not drawn yet.

5. Measured figures
===================

The figures below are the extracted layouts at the four corners of
signoff/tiles.limits.toml and at the three crossing corners, with the
output swept from 0 V to VDD. The compliance ratio is the lowest output
voltage at which the output current lies within 1.832 % of the straight
line fitted to its upper half, over U_T (v_dssat(src) + v_dssat(cas)).
The ratio error is taken at VOUT = VDD / 2. Both sizes give the same
figures to four digits, because the 4x4 tile is four times the 2x2 one in
every device and its wiring carries no DC current. The runs are recorded
in runs/tiles_signoff.md.

.. list-table::
   :header-rows: 1

   * - Corner
     - Compliance ratio (max 1.25)
     - Ratio error, % (max 1)
   * - tt
     - 0.643
     - 0.24
   * - slow_hot
     - 0.635
     - 0.09
   * - slow_cold
     - 0.673
     - 0.06
   * - fast_cold
     - 0.672
     - 0.42
   * - fast_hot_low (crossing)
     - 0.644
     - 0.74
   * - slow_devices_small_caps (crossing)
     - 0.642
     - 0.07
   * - fast_devices_large_caps (crossing)
     - 0.643
     - 0.40

The compliance ratio lies near v_dssat(src) / (v_dssat(src) +
v_dssat(cas)) = 0.632, because the output cascode enters triode well
before the source device leaves its own 1.832 % point. The largest ratio
error is at fast_hot_low, where the gate voltage of M1 is lowest and the
input cascode has the least drain-source voltage.

6. Capacitance of the matched nodes
===================================

The source drains D1 and D2 are the nodes whose capacitance must match
for the two branches to settle alike. The table below gives their
capacitance as printed by `make caps` on commit 835b2a4, from Magic's
extraction of each built tile with coupling capacitance and without
resistance. The VSS column includes the substrate, which the tie strips
join to VSS, and the last column is the coupling between D1 and D2. No
capacitance of either node goes to any other net.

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
   * - cascode_mirror_2x2
     - D1
     - 26.40
     - 17.06
     - 0.76
     - 1.79
     - 2.26
     - 4.53
   * - cascode_mirror_2x2
     - D2
     - 26.38
     - 16.96
     - 2.31
     - 0.30
     - 2.27
     - 4.53
   * - cascode_mirror_4x4
     - D1
     - 65.89
     - 32.67
     - 3.87
     - 5.79
     - 7.54
     - 16.03
   * - cascode_mirror_4x4
     - D2
     - 65.85
     - 32.31
     - 7.92
     - 2.05
     - 7.54
     - 16.03

The totals of D1 and D2 agree within 0.1 % and their parts to VSS within
1.1 %. The IIN and IOUT columns are not expected to agree between D1 and
D2, because IIN is both the drain of the input cascode and the gate of
both source devices, while IOUT is the drain of the output cascode only.
