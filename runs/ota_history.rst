.. ----------------------------------------------------------------------
.. ota_history.rst: earlier figures of the ota datasheet
.. ----------------------------------------------------------------------

=====================================
Folded-cascode OTA, earlier figures
=====================================

The text below holds the figures of the Folded-cascode OTA datasheet
that later runs replaced, with the paragraphs that discuss earlier
commits, kept as written. Each figure still names its own run. The
sections carry the numbers of the datasheet sections they came from,
and a section named inside the text is one of the datasheet as it then
stood. The current figures are in the Folded-cascode OTA datasheet.

3. Sizes
========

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

The RC extractions of the cells of commit f83192b, with the bias cell
before its cascoded replicas, ran under KLU at reltol 1e-4 with the
ota_dc bench of that commit. The figures below were printed by
``signoff sim`` on a copy of signoff/dsm2.toml without its extracted
lines and with ``options = "klu"`` under [spice]. The three corners took
29 core-minutes.

============  ========  ==========
Corner        gain_db   swing_vpp
============  ========  ==========
tt            56.572    1.3192
slow_hot      51.059    0.8175
fast_hot_low  49.664    0.7702
============  ========  ==========

