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

The switches and capacitors below were set on commit 58bb0a0, where the
switches moved from L = 0.13 um to the leaf units and the capacitors
from 253 fF and 96 fF to whole units of the tile.

================  ============  =======  =======  =====  ======
Device            Kind          W (um)   L (um)   Units  C (fF)
================  ============  =======  =======  =====  ======
MS1N..MS8N, MI*N  sg13_lv_nmos  1        0.5      1
MS1P..MS8P, MI*P  sg13_lv_pmos  2        0.5      1
CSP, CSN          cap_cmim      5        5        6      225
CRP, CRN          cap_cmim      5        5        2      75
================  ============  =======  =======  =====  ======

The run on commit 8a0bbda also predicts the drain-source voltage of each lower device from
the bench-only bias that ota_design.tcl still sizes, against U_T v_dssat at that corner.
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
and clocks, six reset periods (twelve before commit df35923), five
packets down and 26 up in steps of about 0.1 V differential.
ota_post.tcl reads the output and the virtual-ground error at the end
of every integration phase. gain_db is
the lower incremental gain of the two steps around zero output, and
swing_vpp is the output range over which every step stays within 3 dB of
it. The bias pins are fed by the bias cell from an ideal IBIAS of 1 uA.
The figures below were printed by
``OMP_NUM_THREADS=1 signoff sim signoff/dsm2.toml ota_dc --schematic --corner CORNER``
with PDK_ROOT naming the kits' folder, on commit f1ba349 and again on
commit 58bb0a0, after the switches and capacitors were moved to the
leaf units.

==========  ===============  ===============  ===============  ===============
Corner      gain_db f1ba349  swing_vpp        gain_db 58bb0a0  swing_vpp
==========  ===============  ===============  ===============  ===============
tt          56.455           1.3642           56.504           1.3694
slow_hot    51.004           0.8811           51.030           0.8858
slow_cold   58.714           1.2851           58.733           1.2877
fast_cold   60.820           1.7769           60.915           1.7931
==========  ===============  ===============  ===============  ===============

The gain row is met on the schematic at every corner, with 1.0 dB of
margin at slow_hot. The swing row is missed at slow_hot by 14 mVpp on
58bb0a0 (19 mVpp on f1ba349), for
the reason given in section 5. tests/test_ota.tcl compares gain_db at
slow_hot with gm1 R_out from the device operating points at the
midscale sample (commit f1ba349).

==========================  ========
Quantity at slow_hot        Value
==========================  ========
gain_db                     51.00 dB
gm1 R_out                   51.20 dB
gm1                         106.3 uS
R_N                         3.45 MOhm
R_P                         328 MOhm
==========================  ========

The same tests run two broken copies of the netlist through the bench at
slow_hot. With the NMOS cascodes shorted into diodes, gain_db reads
23.85 dB. With the PMOS cascodes drawn 8 um wide, swing_vpp reads
0.7154 Vpp.

ota_post.tcl also prints cm_error_mv, the magnitude of the output common
mode (V(OUTP) + V(OUTN)) / 2 less VCM, in mV, at the sample whose
differential output lies nearest zero. The row ota_cm_error, which the
project adds in signoff/dsm2.toml, holds it to 15 mV at every corner.
Since commit eaa7301 the bench runs at reltol 1e-4 under KLU, with PHI2
held high together with PHI1 until 2 ns, because CMC has no other DC
path and the operating point could otherwise settle with both outputs
near 0.03 V. On commit df35923 the schematics read 0.51 to 13.59 mV and
29.15 mV at fast_hot_low, and the lean extractions 14.69 to 52.48 mV, so
the row is pending. The figures of each corner are given in OTA bench
tolerance and operating point (runs/), section 4.

5. Bias currents
================

ota_dc feeds the OTA from the bias cell (doc/bias.rst), whose VBP, VBN
and VTAIL diodes replicate the output sources, folding sources and tail
at their current per finger. The branch currents below were read from
the device operating points at the midscale sample (28 periods plus
383 ns) of a copy of each corner's signoff deck on commit f1ba349. The
design currents are 12 uA in the tail, 10 uA in each folding source and
4 uA in each output branch.

==========  =========  ==============  =============
Corner      Tail (uA)  Folding (uA)    Output (uA)
==========  =========  ==============  =============
tt          12.00      10.41           4.41
slow_hot    12.41      11.50           5.30
slow_cold   10.71       8.98           3.63
fast_cold   11.89      10.01           4.06
==========  =========  ==============  =============

The CMFB sets the output branch to the folding current less half the
tail, so an error in VBN reaches the output branch about 2.5 times
larger. At slow_hot the folding sources carry 15 % more than their
design current, the output branches 32 % more, and swing_vpp falls below
its row. The VBN diode is fed through a PMOS mirror of L = 1 um from the
VBP diode without a cascode, and the VBN diode itself sits at a VGS of
127 mV (below 4 U_T) at slow_hot, where the OTA's folding sources see
about 180 mV. Both can raise the folding current, and neither has been
separated by a run yet. The bias_ratio fault of the plan can now be run
on ota_dc.

6. Noise
========

benches/ota_noise.sp runs a noise analysis of the ota with its bias cell,
inputs at VCMI, PHI1 high and PHI2 low, output taken between OUTP and
OUTN. CMC has no DC path in that state, so the bench sets
``.option rshunt=1e12`` and holds the output common mode at VCM with two
equal noiseless bench currents at the outputs. CMC then sits where the
leakage of the open switches leaves it, not at its value in the
switched-capacitor loop, so the output sources do not run at their
design current. The deck selects the sparse solver of ngspice, because
ngspice 45 refuses a noise analysis under the KLU solver that
signoff/dsm2.toml sets for every bench. The table below gives the figures of
``signoff sim signoff/dsm2.toml noise --schematic --corner C`` on commit
547e0d1, against the 40 uV rms design budget from 10 Hz to 10 kHz. The
same runs on commit 58bb0a0 gave noise_uv of 14.072 (tt), 17.202
(slow_hot), 12.422 (slow_cold) and 11.729 (fast_cold), equal to the
table's figures within their last digit.

==========  =======  ========  ==========  =========  =========
corner      tail uA  noise uV  density nV  corner Hz  CMC V
==========  =======  ========  ==========  =========  =========
tt          12.00    14.07     58.6        4466       1.018
slow_hot    12.41    17.20     72.4        4406       0.978
slow_cold   10.72    12.42     51.2        4528       0.800
fast_cold   11.89    11.73     48.6        4501       1.155
==========  =======  ========  ==========  =========  =========

Density is at 10 kHz in nV/sqrt(Hz), and the corner is where the density
falls to sqrt(2) times that value. tests/test_ota_noise.tcl finds
noise_uv at tt within a factor of 2 of a hand estimate (thermal noise of
the input pair, doubled, and a 1/f term from the density at 10 Hz), and
more noise_uv with a 10x smaller input pair.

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
track of its own and no load. The cell measures 199.7 x 222.5 um.

The plates RBP and RBN of the CMFB's reset capacitors are routed away
from fixed nets, because every period each of them carries into CMC
the charge of its wiring to fixed nets, which moves the output common
mode and takes swing from one side (Swing lost by extraction, in
runs/). The reset capacitors come first and last in the capacitor
tile's plate order, where RBP and RBN have no VSS strap beside them
(commit a6d41ab).

``signoff run signoff/dsm2.toml --only drc,lvs,pex`` passed drc, lvs and
pex for all four cells on the tree of commit af88f7e, with the figures
below. The table also gives the figures of the same command on a copy
of commit 942201a, the layout before the grid forms. The same
tree passed rules/lu_b.py (worst distance 7.83 um, 7.53 um before) and
rules/wide_metal.py on build/dsm2/ota.gds, rules/tile_check.py on
ota_pair_ring, ota_nsources_ring, ota_psources_ring and ota_caps
(centroids within 0.000 um, and a closed ring around each of the three
ringed tiles), all in ``make rules``, and the kit's KLayout LVS deck in
strict port mode (``make kit-lvs``) against build/dsm2/ota.cdl, which
lib/dsm2/cdl.tcl writes from the schematic netlist.

==================  ==========  ==========
Figure              af88f7e     942201a
==================  ==========  ==========
ota.area_um2        44416       43458
ota.wiring_fF       3476        3328
==================  ==========  ==========

The cell grew by 4.8 um in height. The grid form of the source tiles
gives each cascode gate its own track in every cascode row (VC1 and
VC2, where the layout before had one VCN or VCP track), which adds 1.8
um to the folding sources and 3.0 um to the output sources. The pair
tile keeps its size with the tail moved below the pair. The output
tracks now run beside the cascode gate tracks, and the extraction
reads 72.3 fF from OUTN to VCN and 70.3 fF from OUTN to VCP, against
27.6 fF and 26.7 fF before, while OUTN to VDD and VSS fell from 49.8 and
91.0 fF to 25.1 and 61.0 fF (build/dsm2/ota_lean.spice).

The area is more than half of the modulator's 80000 um2 row on its own, and the
ota of int2 is still to come. The folding sources alone take 18134 um2
with their tile, because 164 units of 4/5 um are drawn one leaf each,
and the two tiers leave about 30 % of the cell empty.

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
commit f83192b, before this routing, and on commit e42efb1. Every clock
now couples at most 0.50 fF to a CMFB net, and RAP and RAN, or RBP and
RBN, differ by at most 0.07 fF for any clock.

======  ==========  ==========  ==========  ==========  ==========
Clock   RAP         RAN         RBP         RBN         CMC
        before/now  before/now  before/now  before/now  before/now
======  ==========  ==========  ==========  ==========  ==========
PHI1    0.67/0.34   0.41/0.34   0.57/0.34   0.46/0.34   0.09/0.10
PHI1B   0.72/0.36   0.43/0.35   5.24/0.35   0.49/0.35   0.20/0.10
PHI2    0.68/0.32   0.43/0.27   0.67/0.27   0.56/0.27   1.47/0.46
PHI2B   0.75/0.36   0.44/0.29   0.79/0.29   0.58/0.29   1.80/0.50
======  ==========  ==========  ==========  ==========  ==========

In the same netlists the wiring of RBP to fixed nets fell from 12.58 to
11.68 fF and that of RBN from 11.89 to 11.69 fF. RBP and RBN couple 5.4
and 5.1 fF to CMC, against 4.2 and 3.9 fF before. The routing adds no
area. ``signoff run signoff/dsm2.toml --only drc,lvs,pex`` passed drc,
lvs and pex for all four cells on commit e42efb1 and on a copy of
commit f83192b, with ota.area_um2 44416 on both, and ota.wiring_fF
3457 against 3478 fF before.

The output common mode was simulated on the ota_dc deck of each corner
as signoff writes it for the schematic benches, with its cells file
replaced and one measurement added, vcmo_mid, the mean of OUTP and OUTN
at 11.3205 us, at midscale of the ramp. The cells file holds the lean
ota netlist of the commit and the bias subcircuit of a revised bias
schematic that is not in this tree, the same for both commits. Each
deck ran with ``ngspice -b run.sp`` (ngspice 45, one thread), and
benches/ota_post.tcl read gain_db and swing_vpp from its sweep. The
table below gives the figures.

============  =======  ===============  ===============  ===============
Corner        VCM      vcmo_mid (mV)    swing_vpp        gain_db
              (mV)     f83192b/e42efb1  f83192b/e42efb1  f83192b/e42efb1
============  =======  ===============  ===============  ===============
tt            600      585.1/600.2      1.3605/1.4060    56.557/56.776
slow_hot      540      525.7/539.4      0.9171/0.9599    51.820/51.963
slow_cold     540      520.5/536.0      1.2703/1.3397    58.047/58.254
fast_cold     660      644.6/661.1      1.7317/1.8114    60.705/60.908
fast_hot_low  540      528.3/541.5      0.9343/0.9743    52.846/53.035
============  =======  ===============  ===============  ===============

The output common mode now lies within 4.0 mV of VCM at every corner,
where it lay 12 to 20 mV below it, and the swing grows by 40 to 80
mVpp. The clocks do not cause the 4.0 mV left at slow_cold. With all 20
clock-to-CMFB capacitances removed from the netlist of e42efb1, the same
deck reads 536.2 mV there, against 536.0 mV with them.

The same tree passed rules/lu_b.py (worst distance 7.83 um) and
rules/wide_metal.py on build/dsm2/ota.gds and rules/tile_check.py on the
four matched tiles of the ota, all in ``make rules``, the kit's KLayout
LVS deck in strict port mode on every tile and modulator cell (``make
kit-lvs``), and tests/test_ota_layout.tcl and
tests/test_ota_extracted.tcl, run alone (the extracted gain at tt 0.118
dB below the schematic's).

8. Extracted performance
========================

Magic's RC extraction of the ota keeps a device for every unit finger,
855 with the dummies, and 10469 wire resistors. ota_dc on it had not
finished after 30 core-minutes at tt or at slow_hot on commit 6daf54e,
past the bench's time-out, so the figures of the locked rows are taken
on a leaner extracted netlist. make writes build/dsm2/ota_lean.spice
from Magic's C extraction (signoff/extract_c.toml), in which every net
is whole: lib/dsm2/merge_fingers.tcl merges the unit fingers that share
all four nets into one device of the summed width with ng the unit
count, drops the shorted dummies and names each merged device after the
schematic device on the same nets. It keeps the 199 wiring capacitances
and the 16 capacitor units, and signoff matches it with the schematic
before it simulates it ([[cell]] extracted in signoff/dsm2.toml). Wire
resistance is left out of these figures.

The figures below were printed on commit 08897ec by
``OMP_NUM_THREADS=1 signoff sim signoff/dsm2.toml ota_dc -j 2 --corner
tt,slow_hot,slow_cold,fast_cold`` and the same command for noise, with
the bias cell from its schematic. The schematic figures are those of
commit 58bb0a0 (sections 4 and 6).

==========  ============  ============  ==============  ==============  ===========  ===========
Corner      gain_db sch.  gain_db ext.  swing_vpp sch.  swing_vpp ext.  noise_uv     noise_uv
                                                                        sch.         ext.
==========  ============  ============  ==============  ==============  ===========  ===========
tt          56.504        56.202        1.3694          1.3080          14.072       14.074
slow_hot    51.030        50.784        0.8858          0.8075          17.202       17.202
slow_cold   58.733        58.493        1.2877          1.2459          12.422       12.427
fast_cold   60.915        60.585        1.7931          1.7100          11.729       11.731
==========  ============  ============  ==============  ==============  ===========  ===========

The gain row holds at every corner on the extracted netlist, with
0.78 dB of margin at slow_hot, and extraction costs 0.25 to 0.33 dB.
tests/test_ota_extracted.tcl runs ota_dc at tt on both netlists and
fails when the extracted gain lies more than 3 dB below the schematic's
(0.302 dB lower on 08897ec, and 0.272 dB lower, 56.529 against 56.801 dB, in ``tclsh tests/run.tcl`` on af88f7e). The swing row, already missed on the
schematic at slow_hot, loses a further 78 mVpp there, and 42 to 83 mVpp
at the other corners. The noise figures move by at most 0.005 uV rms.
The loss was later traced to the wiring capacitance on the CMFB's
reset-capacitor plates RBP and RBN (Swing lost by extraction, sections
2 and 3, in runs/). The drain areas and perimeters of the drawn units
do not cause it: a copy of the lean netlist without them reads the same
swing to within 0.4 mVpp at slow_hot.

Since the merge of the two layouts, the bias cell also enters the
benches through its lean netlist, written by the same script. The table
below gives the figures of ``signoff run signoff/dsm2.toml`` on commit
74855a2 with both lean netlists.

==========  ========  ==========
Corner      gain_db   swing_vpp
==========  ========  ==========
tt          56.481    1.2985
slow_hot    50.958    0.7954
slow_cold   58.828    1.2414
fast_cold   60.969    1.7087
==========  ========  ==========

The gain row is met at every corner, so its pending row is removed, and
the same run caught the bias_ratio fault with the gain row at 34.4 to
43.5 dB. The swing row stays missed at slow_hot.

The layout drawn by the grid forms (section 7) was run with
``OMP_NUM_THREADS=1 signoff sim signoff/dsm2.toml ota_dc --corner
tt,slow_hot,slow_cold,fast_cold --samples 0 -j 2`` and the same command
for noise, on the tree of commit af88f7e, with both lean netlists. The
same commands on the lean netlist of commit 942201a, rebuilt from a copy
of that commit and equal to the one in the build, repeat the figures of
74855a2 above to the last digit. The table below gives both.

==========  ==============  ==============  ==============  ==============  ===========  ===========
Corner      gain_db         gain_db         swing_vpp       swing_vpp       noise_uv     noise_uv
            942201a         af88f7e         942201a         af88f7e         942201a      af88f7e
==========  ==============  ==============  ==============  ==============  ===========  ===========
tt          56.481          56.513          1.2985          1.3089          14.055       14.055
slow_hot    50.958          50.995          0.7954          0.8031          17.184       17.184
slow_cold   58.828          58.857          1.2414          1.2448          12.404       12.404
fast_cold   60.969          60.998          1.7087          1.7109          11.712       11.712
==========  ==============  ==============  ==============  ==============  ===========  ===========

The gain rises by 0.03 dB and the swing by 2.2 to 10.4 mVpp, and the
noise does not move in its last digit. The swing row stays missed at
slow_hot, by 97 mVpp. At fast_hot_low, which the locked limits do not
hold (``signoff sim`` on signoff/dsm2.toml joined with
signoff/crossings.corners and signoff/fast_hot_low.corner, as make
crossings-dsm2 joins them), ota_dc reads 49.523 dB and 0.7444 Vpp on
af88f7e, against 49.46 dB and 0.7383 Vpp on 942201a, so both rows stay
missed there.

With the CMFB routing of section 7 and the common-centroid bias layout
(Bias cell, section 6) merged, ``signoff run signoff/dsm2.toml`` on
commit 390414f passed drc, lvs, pex and the fault and gave the gain and
swing below. The noise figures come from ``signoff sim
signoff/dsm2.toml noise --corner tt,slow_hot,slow_cold,fast_cold
--samples 0 -j 2`` on the same tree.

==========  ========  ==========  ========
Corner      gain_db   swing_vpp   noise_uv
==========  ========  ==========  ========
tt          56.565    1.3223      14.055
slow_hot    51.053    0.8226      17.184
slow_cold   58.891    1.2469      12.404
fast_cold   61.045    1.7171      11.712
==========  ========  ==========  ========

The gain row holds with 1.05 dB of margin at slow_hot. The swing row
stays missed there by 77 mVpp. On the schematics it is missed by 14
mVpp (section 4), and of the 85 mVpp that extraction took on 942201a,
the routing change won back 19 mVpp. The rest of the RB plates' wiring
to fixed nets lies in the capacitor tile's row tracks and in the switch
units. At fast_hot_low the same tree reads 49.649 dB and 0.7758 Vpp
(``signoff sim build/crossings/dsm2.toml ota_dc --corner
fast_hot_low,slow_devices_small_caps,fast_devices_large_caps --samples
0``), and the other two crossings read 55.401 dB, 1.0707 Vpp and 57.648
dB, 1.5415 Vpp.

Magic's RC extraction itself was not simulated to the end. The runs
that were started and stopped are listed in the compute budget report
of runs/ (Compute budget, first entries), with the cost of one clock
period on each netlist.

