.. ----------------------------------------------------------------------
.. ota.rst: datasheet of the ota cell
.. ----------------------------------------------------------------------

===========================
Folded-cascode OTA
===========================

1. Design
=========

ota is the fully differential folded-cascode OTA of int1. A PMOS input
pair (M1, M2, 40/1 um) on a PMOS tail (MT) drives the folding nodes FOLDN
and FOLDP, where NMOS folding sources (MNS1, MNS2) of L = 5 um sink 10 uA
each. NMOS cascodes (MNC1, MNC2) of L = 2 um carry 4 uA up to the outputs,
and PMOS output sources (MPS1, MPS2) with PMOS cascodes (MPC1, MPC2)
supply it. The tail takes 12 uA, so the OTA draws 20 uA in all.

The output common mode is held at VCM by switched-capacitor feedback. Two
253 fF sense capacitors join OUTP and OUTN to the node CMC, which drives
the gates of the PMOS output sources. Two 96 fF capacitors are charged
between VCM and VBP while PHI1 is asserted and are placed between the
outputs and CMC while PHI2 is asserted, so CMC settles where the output
common mode equals VCM. Every switch is a transmission gate of kit
devices, and two inverters inside the cell derive the complements of
PHI1 and PHI2. Transmission gates are used because CMC and VBP sit near
0.78 V at a 1.08 V supply, where an NMOS switch does not conduct at
slow_cold.

The cascodes carry no boosters. A probe at slow_hot (ss, 125 C, 1.08 V,
ideal bias and ideal common-mode feedback) gave 51.3 dB without boosters
and 73.1 dB with an ideal booster of 30 dB gain on each NMOS cascode. An
ideal booster says nothing of settling, and the boosters of the plan's
probe either rang or left a slow doublet (design review, R25). A booster
that settles in the int1 configuration at every corner could not be
designed and proven within the time given to this cell, so the plan's
fallback was taken: L = 5 um folding sources, L = 2 um cascodes, tail
12 uA and 4 uA in each output branch. The VREFB pin is kept for the
boosters and has no load inside the cell.

Every W and L is a parameter of cells/schematic/ota.sch, and
lib/dsm2/ota_design.tcl writes their values to
cells/schematic/ota_params.spice. The script sizes each device at
slow_hot from its current and IC with headroom::size, rounds it to whole
fingers of the leaf units (4 um NMOS, 2 um PMOS), and checks at the five
corners of the headroom study that each folding source, each output
source and the tail keeps U_T v_dssat of drain-source voltage.

2. Pins
=======

The pins below are in the order of the subcircuit.

=========  =========  ==================================================
Pin        Direction  Function
=========  =========  ==================================================
INP, INN   input      differential input, common mode near 0.35 V
OUTP, OUTN output     differential output, common mode VCM
VCM        input      output common-mode reference, VDD / 2
PHI1, PHI2 input      non-overlapping clocks of the common-mode feedback
VBN        input      gate of the NMOS folding sources
VCN        input      gate of the NMOS cascodes
VBP        input      reference of the PMOS output sources
VCP        input      gate of the PMOS cascodes
VTAIL      input      gate of the PMOS tail
VREFB      input      booster reference, not connected without boosters
VDD, VSS   supply     1.08 V to 1.32 V
=========  =========  ==================================================

3. Sizes
========

The sizes below were printed by ``tclsh lib/dsm2/ota_design.tcl`` on
commit 8a0bbda. IC is taken at slow_hot.

======  ============  =======  =======  ====  =====
Device  Kind          W (um)   L (um)   ng    IC
======  ============  =======  =======  ====  =====
MT      sg13_lv_pmos  74       1        37    0.494
M1, M2  sg13_lv_pmos  40       1        20    0.457
MNS     sg13_lv_nmos  328      5        82    0.200
MNC     sg13_lv_nmos  108      2        27    0.100
MPS     sg13_lv_pmos  62       1        31    0.197
MPC     sg13_lv_pmos  122      1        61    0.100
======  ============  =======  =======  ====  =====

The same run predicts the drain-source voltage of each lower device from
the bench-only bias of section 5, against U_T v_dssat at that corner.
Every device meets its v_dssat at every corner.

=============  ==============  ==============  ==============
Corner         MT (mV)         MNS (mV)        MPS (mV)
=============  ==============  ==============  ==============
tt             393.0 / 127.4   117.7 / 112.1   128.0 / 114.9
slow_hot       295.1 / 162.1   157.4 / 148.9   157.2 / 148.8
slow_cold      171.3 / 103.6    94.8 /  88.0   107.7 /  91.8
fast_cold      524.2 / 102.3    92.3 /  87.3   105.3 /  91.0
fast_hot_low   446.2 / 159.9   153.6 / 147.9   153.2 / 147.6
=============  ==============  ==============  ==============

The script's gain budget with the model's gms/gds reads 39.8 dB at
slow_hot. The gain table of the headroom study holds sg13_lv_nmos at
L = 0.5 and 2 um only, so the 2 um figure (about 21) stands in for the
5 um folding sources, the input pair and every PMOS device. The
operating point of the bench shows far higher ratios for those devices
(section 4), so the budget is a floor, not an estimate. Its thermal noise
figure is 3.2 uV rms from 10 Hz to 10 kHz. Flicker noise is left to the
noise bench, which is not written yet.

4. Performance
==============

The bench benches/ota_dc.sp runs the OTA as the int1 integrator:
400 fF sampling and 800 fF feedback cap_cmim capacitors, ideal switches
and clocks, twelve reset periods, five packets down and 26 up in steps
of about 0.1 V differential. ota_post.tcl reads the output and the
virtual-ground error at the end of every integration phase. gain_db is
the lower incremental gain of the two steps around zero output, and
swing_vpp is the output range over which every step stays within 3 dB of
it. The figures below were printed by
``PDK_ROOT=/opt/pdk OMP_NUM_THREADS=1 signoff sim signoff/dsm2.toml ota_dc --schematic --corner CORNER``
on commit 8a0bbda.

==========  ==========  =============
Corner      gain_db     swing_vpp
==========  ==========  =============
tt          57.078      1.3973
slow_hot    51.425      0.9276
slow_cold   59.254      1.3387
fast_cold   61.634      1.8171
==========  ==========  =============

Both rows are met on the schematic at every corner, with 1.4 dB and
28 mVpp of margin at slow_hot. tests/test_ota.tcl compares gain_db at
slow_hot with gm1 R_out from the device operating points at the
midscale sample (commit 5a312fa).

==========================  ========
Quantity at slow_hot        Value
==========================  ========
gain_db                     51.43 dB
gm1 R_out                   51.71 dB
gm1                         103.3 uS
R_N                         3.77 MOhm
R_P                         357 MOhm
==========================  ========

The same tests run two broken copies of the netlist through the bench at
slow_hot. With the NMOS cascodes shorted into diodes, gain_db reads
24.23 dB. With the PMOS cascodes drawn 8 um wide, swing_vpp reads
0.7369 Vpp.

5. Bench-only bias
==================

The bias cell has not landed on this branch. Until it does, ota_dc feeds
the bias pins from diode-connected kit devices on ideal currents, and the
bias cell is not in signoff/dsm2.toml. VBN, VBP and VTAIL are one-quarter
replicas of the devices that they bias. VCN and VCP are single narrow
diodes whose VGS places the lower device 0.25 U_T above its v_dssat at
slow_hot, and VCMI is an NMOS diode of 0.35 V at tt. VREFB is tied to VCN.
The bias_ratio fault of the plan can only be run once ota_dc holds the
bias cell.

=======  ============  =========  =======  =======
Pin      Kind          Current    W (um)   L (um)
=======  ============  =========  =======  =======
VTAIL    sg13_lv_pmos  2.92 uA    18       1
VBN      sg13_lv_nmos  2.56 uA    84       5
VBP      sg13_lv_pmos  1.03 uA    16       1
VCN      sg13_lv_nmos  1 uA       1.12     2
VCP      sg13_lv_pmos  1 uA       1.27     1
VCMI     sg13_lv_nmos  1 uA       0.67     2
=======  ============  =========  =======  =======
