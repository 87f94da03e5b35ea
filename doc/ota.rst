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
225 fF sense capacitors join OUTP and OUTN to the node CMC, which drives
the gates of the PMOS output sources. Two 75 fF capacitors are charged
between VCM and VBP while PHI1 is asserted and are placed between the
outputs and CMC while PHI2 is asserted, so CMC settles where the output
common mode equals VCM. Every switch is a transmission gate of kit
devices, and two inverters inside the cell derive the complements of
PHI1 and PHI2. Transmission gates are used because CMC and VBP sit near
0.78 V at a 1.08 V supply, where an NMOS switch does not conduct at
slow_cold. The switches and inverters are drawn at L = 0.5 um, the
shortest length of the leaf units, and each capacitor is a whole number
of 5 x 5 um cap_cmim units of the cap_array tile.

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

==========  =========  ==================================================
Pin         Direction  Function
==========  =========  ==================================================
INP, INN    input      differential input, common mode near 0.35 V
OUTP, OUTN  output     differential output, common mode VCM
VCM         input      output common-mode reference, VDD / 2
PHI1, PHI2  input      non-overlapping clocks of the common-mode feedback
VBN         input      gate of the NMOS folding sources
VCN         input      gate of the NMOS cascodes
VBP         input      reference of the PMOS output sources
VCP         input      gate of the PMOS cascodes
VTAIL       input      gate of the PMOS tail
VREFB       input      booster reference, not connected without boosters
VDD, VSS    supply     1.08 V to 1.32 V
==========  =========  ==================================================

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

The switches and capacitors below are those of commit 58bb0a0, drawn
from the leaf units and the capacitor tile.

================  ============  =======  =======  =====  ======
Device            Kind          W (um)   L (um)   Units  C (fF)
================  ============  =======  =======  =====  ======
MS1N..MS8N, MI*N  sg13_lv_nmos  1        0.5      1
MS1P..MS8P, MI*P  sg13_lv_pmos  2        0.5      1
CSP, CSN          cap_cmim      5        5        6      225
CRP, CRN          cap_cmim      5        5        2      75
================  ============  =======  =======  =====  ======

The run on commit 8a0bbda also predicts the drain-source voltage of each
lower device from the bench-only bias that ota_design.tcl still sizes,
against U_T v_dssat at that corner. Every device meets its v_dssat at
every corner.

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
(Folded-cascode OTA, earlier figures, section 4), so the budget is a
floor, not an estimate. Its thermal noise figure is 3.2 uV rms from
10 Hz to 10 kHz. Flicker noise is taken from the noise testbench
(section 6).

4. Performance
==============

The testbench benches/ota_dc.sp runs the OTA as the int1 integrator:
400 fF sampling and 800 fF feedback cap_cmim capacitors, ideal switches
and clocks, six reset periods, five packets down and 26 up in steps of
about 0.1 V differential. The bias pins are fed by the bias cell from an
ideal IBIAS of 1 uA. ota_post.tcl reads the output and the
virtual-ground error at the end of every integration phase. gain_db is
the lower incremental gain of the two steps around zero output, and
swing_vpp is the output range over which every step stays within 3 dB
of it. cm_error_mv is the magnitude of the output common mode,
(V(OUTP) + V(OUTN)) / 2 less VCM, at the sample whose differential
output lies nearest zero.

CMC has no DC path while PHI1 alone is asserted, and the operating point
could then settle with both outputs near 0.03 V. The bench therefore
holds PHI2 high together with PHI1 until 2 ns. It runs at reltol 1e-4
under KLU, the solver that signoff/dsm2.toml sets for every bench (OTA
bench tolerance and operating point, sections 2 to 4).

The specification's rows ota_gain and ota_swing require at least 50 dB
and 0.9 Vpp, and the project's row ota_cm_error holds cm_error_mv to at
most 15 mV, at every corner. The table below gives the figures of the
schematics of the bias cell and the ota, printed by
``OMP_NUM_THREADS=1 signoff sim signoff/dsm2.toml ota_dc noise
--schematic --samples 0 -j 4`` on commit 0674eae.

============  ========  ==========  ===========
Corner        gain_db   swing_vpp   cm_error_mv
============  ========  ==========  ===========
tt            56.840    1.3971      0.835
slow_hot      51.954    0.9574      1.374
slow_cold     58.292    1.3077      4.829
fast_cold     61.082    1.8081      4.171
fast_hot_low  53.002    0.9770      3.843
============  ========  ==========  ===========

All three rows hold at every corner, with 1.95 dB and 57 mVpp of margin
at slow_hot.

tests/test_ota.tcl runs the bench on the schematics at slow_hot. gain_db
must lie within 2 dB of gm1 R_out, taken from the device operating
points at the midscale sample, and cm_error_mv within 0.5 mV of an
ngspice .meas of the same quantity. Two broken copies of the netlist must miss their rows there:
the NMOS cascodes shorted into diodes (ota_gain) and the PMOS cascodes
drawn 8 um wide (ota_swing).

5. Bias currents
================

ota_dc and the noise testbench feed the OTA from the bias cell (Bias
cell datasheet). From commit d4596c4 on, IBIAS feeds a cascoded VBN
replica, every NMOS sink of the bias cell copies it under a cascode at
VCN, and the VBP replica is cascoded at VCP. The design currents are
12 uA in the tail, 10 uA in each folding source and 4 uA in each output
branch. The CMFB sets the output branch to the folding current less half
the tail, so an error in VBN reaches the output branch about 2.5 times
larger. Because every sink copies the one VBN replica, an error of that
replica moves the VBP replica, the tail and the folding sources
together.

The tail current and the transconductance of each input device below
are read at the operating point of the noise testbench (section 6) in
the run of section 4.

============  =======  ======
Corner        tail_ua  gm1_us
============  =======  ======
tt            12.341   134.05
slow_hot      12.504   107.13
slow_cold     11.390   153.73
fast_cold     12.454   162.91
fast_hot_low  13.573   115.48
============  =======  ======

tests/test_ota_noise.tcl requires the tail within 0.5 uA of 12 uA at tt.
tests/test_ota.tcl runs ota_dc on the schematics at fast_hot_low, where
cm_error_mv must meet its row with the bias cell as drawn and must miss
it with a VBP sink drawn with 6 units in place of 10. A third case puts
the folding replica back to a bare diode and expects a miss, but the
sinks follow the diode's error and the figure stays inside the row, so
the case is a listed miss of the test suite.

6. Noise
========

benches/ota_noise.sp runs a noise analysis of the ota with its bias
cell, inputs at VCMI, PHI1 high and PHI2 low, and the output taken
between OUTP and OUTN. CMC has no DC path in that state, so the deck
sets ``.option rshunt=1e12`` and holds the output common mode at VCM
with two equal noiseless bench currents at the outputs. CMC then sits
where the leakage of the open switches leaves it, not at its value in
the switched-capacitor loop, so the output sources do not run at their
design current and their noise is left out, so noise_uv and density_nv
understate the noise of the OTA in its switched-capacitor loop. The
deck selects the sparse solver of ngspice, because ngspice 45 refuses a
noise analysis under KLU.

noise_uv is the input-referred noise from 10 Hz to 10 kHz, held against
the 40 uV rms design budget. No row of the specification takes it yet.
density_nv is the input-referred density at 10 kHz in nV/sqrt(Hz), and
corner_hz is the frequency where the density falls to sqrt(2) times that
value. The table below gives the figures of the schematics in the run
of section 4.

============  ========  ==========  =========  =======
Corner        noise_uv  density_nv  corner_hz  cmc_v
============  ========  ==========  =========  =======
tt            14.043    58.289      4485       1.0193
slow_hot      17.118    71.684      4432       0.99025
slow_cold     12.456    51.232      4539       0.80091
fast_cold     11.720    48.353      4521       1.1562
fast_hot_low  16.286    68.928      4369       0.93996
============  ========  ==========  =========  =======

tests/test_ota_noise.tcl runs the bench at tt. noise_uv must lie within
a factor of 2 of a hand estimate (thermal noise of the input pair,
doubled, and a 1/f term from the density at 10 Hz) and of a second
simulation of one input device at half the tail current, and a 10x
smaller input pair must read more noise_uv.

7. Layout
=========

lib/dsm2/ota_layout.tcl draws the ota from the units of the kit file and
the tile procs of lib/tiles. Each group of devices is a tile of its own
under build/dsm2/ota, with a dummy at each end of every row, a dummy row
below and above each array, tie strips inside and a closed guard ring
(substrate ring around NMOS, N-well ring around PMOS). The matched
devices of each array share one centroid (tiles::cc_grid). Two devices
of an even unit count each take pairs of units mirrored through the
array's centre. Two devices of an odd count each take three single
units around the centre whose offsets add up to zero, and the centre
unit is a dummy. The tie strips inside an array lie symmetrically about
its centre row.

The input pair with its tail is drawn by the grid form of tiles::cc_pair,
and the folding and output sources by the grid form of
tiles::cascode_sources (Pair tiles and guard rings, section 6, and
Cascode mirror tiles, section 9). The capacitor array comes from
tiles::cap_array, and the switch rows from tiles::array_tile. The table
below lists the tiles, with the size of each as built on commit af88f7e.

=================  ======================  =================================================  =============  ==========
Tile               Drawn by                Devices (units a side, unit, grid)                 Size (um)      Ring
=================  ======================  =================================================  =============  ==========
ota_pair_ring      tiles::cc_pair          M1, M2: 20 pmos_w2_l1 in 4 x 10, above             36.2 x 72.1    N-well
                                           MT: 37 pmos_w2_l1 in 4 x 10
ota_nsources_ring  tiles::cascode_sources  MNS1, MNS2: 82 nmos_w4_l5 in 8 x 21, below         148.7 x 122.0  substrate
                                           MNC1, MNC2: 27 nmos_w4_l2 in 3 x 19
ota_psources_ring  tiles::cascode_sources  MPS1, MPS2: 31 pmos_w2_l1 in 3 x 21, below         66.2 x 78.7    N-well
                                           MPC1, MPC2: 61 pmos_w2_l1 in 5 x 25
ota_caps           tiles::cap_array        CSP, CSN: 6 cmim_5; CRP, CRN: 2 cmim_5; 4 x 4      48.1 x 78.3    tie strips
ota_switches_nmos  tiles::array_tile       NMOS halves of MS1..MS8, MI1N, MI2N: nmos_w1_l0p5  30.7 x 20.5    substrate
ota_switches_pmos  tiles::array_tile       PMOS halves of MS1..MS8, MI1P, MI2P: pmos_w2_l0p5  32.2 x 25.0    N-well
=================  ======================  =================================================  =============  ==========

The tile procs name the nets of their own ports, and the ota maps them
to its nets at the top level, as the table below gives. Both cascode
gates of a source tile go to one bias pin, so each source tile runs two
straps of that pin into the channel.

=================  =========================================================
Tile               Port and ota net
=================  =========================================================
ota_pair_ring      DA FOLDN, DB FOLDP, GA INP, GB INN, S TAIL, VT VTAIL,
                   VDD VDD
ota_nsources_ring  D1 OUTN, D2 OUTP, X1 FOLDN, X2 FOLDP, VB VBN, VC1 and
                   VC2 VCN, VSS VSS
ota_psources_ring  D1 OUTN, D2 OUTP, X1 SRCN, X2 SRCP, VB CMC, VC1 and VC2
                   VCP, VDD VDD
=================  =========================================================

The folding sources and the capacitor array sit above a routing
channel, the other tiles below it. Every net that leaves a tile runs up
or down its Metal3 strap into the channel and along one Metal2 track.
The ota reads the strap of each tile port from its label and then
erases the tile's labels, so that no net of a tile becomes a pin of the
ota. The pins are labelled on their tracks in the top cell. VREFB has a
track of its own and no load.

The plates RBP and RBN of the CMFB's reset capacitors are routed away
from fixed nets, because every period each of them carries into CMC
the charge of its wiring to fixed nets, which moves the output common
mode and takes swing from one side (Swing lost by extraction, section
3). The reset capacitors come first and last in the capacitor
tile's plate order, where RBP and RBN have no VSS strap beside them
(commit a6d41ab).

The clocks are kept off the CMFB nets as well. A clock edge injects its
coupling capacitance times VDD into a plate, and RBP and RBN carry that
charge into CMC every period. In the channel the four clocks take the
lowest tracks, under a VSS track, and the plates and outputs the
highest, in the order OUTP, RAP, RBP, RBN, RAN, OUTN, so that each P net
has the neighbours of its N twin. CMC runs between VBP and VDD. The
straps and row tracks of the switch rows hold the same mirrored order,
with CMC beside VBP. In each switch row the two clocks that drive switch
gates take the tracks nearest the devices, above VCM, and the two
inverter clocks the lowest tracks, under VBP, CMC and the body track, so
that no gate stub runs down beside a plate or CMC stub. The switches
are placed in the order MI1, MI2, MS1, MS2, MS3, MS5, MS6, MS4, MS8,
MS7, in which the drain stub of every RB switch lies beside an OUTP,
OUTN or CMC source stub rather than VCM, VBP or a dummy.

The table below gives the wiring capacitance between each clock and
each CMFB net (fF) in build/dsm2/ota_lean.spice as ``make`` writes it on
commit e42efb1. Every clock couples at most 0.50 fF to a CMFB net, and
RAP and RAN, or RBP and RBN, differ by at most 0.07 fF for any clock.

======  ====  ====  ====  ====  ====
Clock   RAP   RAN   RBP   RBN   CMC
======  ====  ====  ====  ====  ====
PHI1    0.34  0.34  0.34  0.34  0.10
PHI1B   0.36  0.35  0.35  0.35  0.10
PHI2    0.32  0.27  0.27  0.27  0.46
PHI2B   0.36  0.29  0.29  0.29  0.50
======  ====  ====  ====  ====  ====

In the same netlist the wiring of RBP and RBN to fixed nets is 11.68 and
11.69 fF, and RBP and RBN couple 5.4 and 5.1 fF to CMC.

``signoff run signoff/dsm2.toml --only drc,lvs,pex`` passed drc, lvs and
pex for all four cells on commit e42efb1, with the figures below. The
cell measures 199.66 x 222.46 um.

=============  =====
Figure         Value
=============  =====
ota.area_um2   44416
ota.wiring_fF  3457
=============  =====

The area is more than half of the 80000 um2 that the specification's
area row allows the modulator, and the ota of int2 is still to come.
The folding sources alone take 18134 um2 with their tile, because 164
units of 4/5 um are drawn one leaf each, and the two tiers leave about
30 % of the cell empty.

The tree of commit e42efb1 also passed rules/lu_b.py (worst distance
7.83 um) and rules/wide_metal.py on build/dsm2/ota.gds and
rules/tile_check.py on the four matched tiles of the ota, all in ``make
rules``, the kit's KLayout LVS deck in strict port mode on every tile
and modulator cell (``make kit-lvs``), and tests/test_ota_layout.tcl
and tests/test_ota_extracted.tcl, run alone.

8. Extracted performance
========================

The ota and the bias cell are simulated on lean extracted netlists.
make writes build/dsm2/ota_lean.spice from Magic's C extraction
(signoff/extract_c.toml), in which every net is whole.
lib/dsm2/merge_fingers.tcl merges the unit fingers that share all four
nets into one device of the summed width with ng the unit count, drops
the shorted dummies and names each merged device after the schematic
device on the same nets. It keeps the wiring capacitances and the 16
capacitor units, and signoff matches the netlist with the schematic
before it simulates it ([[cell]] extracted in signoff/dsm2.toml). The
bias cell enters the benches through its lean netlist, written by the
same script. Wire resistance is left out of every figure below.

The table below gives the ota_dc figures of the lean extractions of the
bias cell and the ota, printed by ``OMP_NUM_THREADS=1 signoff sim
signoff/dsm2.toml ota_dc noise --samples 0 -j 6`` on commit 0674eae.

============  ========  ==========  ===========
Corner        gain_db   swing_vpp   cm_error_mv
============  ========  ==========  ===========
tt            56.840    1.3943      0.900
slow_hot      51.952    0.9594      1.659
slow_cold     58.307    1.3197      4.553
fast_cold     61.049    1.8092      0.008
fast_hot_low  52.996    0.9678      0.197
============  ========  ==========  ===========

All three OTA rows hold at all five locked corners, with 1.95 dB and
59 mVpp of margin at slow_hot and 3.0 dB and 68 mVpp at fast_hot_low.
The noise figures of the same run, from the noise bench of section 6,
are given below, with density_10hz_nv the input-referred density at 10
Hz. Like those of section 6, they understate the noise of the OTA in
its switched-capacitor loop.

============  =======  ======  ========  ==========  ===============  =========  =======
Corner        tail_ua  gm1_us  noise_uv  density_nv  density_10hz_nv  corner_hz  cmc_v
============  =======  ======  ========  ==========  ===============  =========  =======
tt            12.341   134.05  14.045    58.300      1662.5           4484       1.0087
slow_hot      12.504   107.13  17.119    71.683      2022.7           4432       0.99107
slow_cold     11.390   153.74  12.459    51.265      1477.4           4537       0.7612
fast_cold     12.454   162.91  11.722    48.354      1389.1           4521       1.1495
fast_hot_low  13.573   115.48  16.296    68.968      1921.0           4368       0.93914
============  =======  ======  ========  ==========  ===============  =========  =======

The two crossing corners lie outside the lock and CI. The table
below gives the figures of the lean extractions from
``OMP_NUM_THREADS=1 signoff sim build/crossings/dsm2.toml ota_dc
--corner slow_devices_small_caps,fast_devices_large_caps --samples 0
-j 2`` on commit 0674eae, where build/crossings/dsm2.toml holds
signoff/dsm2.toml followed by signoff/crossings.corners, as make
crossings-dsm2 writes it with the Makefile of that tree's working copy.
Both crossings meet the three rows.

=======================  ========  ==========  ===========
Corner                   gain_db   swing_vpp   cm_error_mv
=======================  ========  ==========  ===========
slow_devices_small_caps  55.438    1.1801      3.256
fast_devices_large_caps  58.118    1.6345      0.345
=======================  ========  ==========  ===========

tests/test_ota_extracted.tcl runs ota_dc at tt on the schematic and on
the lean extraction of the ota, both with the bias schematic, and fails
when the extracted gain lies more than 3 dB below the schematic's.

The RC netlists that signoff extracts itself (parasitics = "rc") keep a
device for every unit finger, and those of the bias cell and the ota
could not be simulated with ``signoff sim signoff/dsm2.toml ota_dc
--samples 0 -j 5`` on a tree equal to commit b45e39c. Under KLU, which
signoff/dsm2.toml sets, the operating point of ngspice failed at tt and
fast_hot_low, the transient failed at its initial time point at
slow_hot and slow_cold, and fast_cold did not finish in 30 minutes.
With the sparse solver the tt deck ran, but had covered 4.4 of 14.45 us
after 15.5 core-minutes, about 50 core-minutes a corner. The same deck
with the RC netlist of the earlier bias cell and that of the current ota
started at once under KLU. signoff therefore still simulates the lean
extractions (pending row todo:dsm2:compute_budget). The figures of the
earlier cells on their RC netlists are kept in Folded-cascode OTA,
earlier figures, section 8.
