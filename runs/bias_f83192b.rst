.. ----------------------------------------------------------------------
.. bias_f83192b.rst: the bias datasheet of commit f83192b, kept as written
.. ----------------------------------------------------------------------

The text below is the bias cell datasheet as it stood on commit f83192b, before the cascoded replicas of commit d4596c4. Every figure in it names its own run. The current figures are in the bias cell datasheet.


=========
Bias cell
=========

1. Design
=========

The bias cell takes IBIAS = 1 uA and gives the gate voltages of the folded-cascode OTA and its 0.35 V input common mode. It follows the self-biased high-swing cascode bias of Vincence, Galup-Montoro and Schneider. Each cascode gate is set by a series-ratio stack: two devices of one length share one gate, the upper one diode-connected. The lower device then sits at alpha = S_lower / (S_lower + S_upper) whatever the current, so its drain (VREFB on the NMOS side) holds U_T v_dssat(IC, alpha) above its source. The upper device is sized for r = q_d / q_s = exp(-4.5) at the lower device's IC, half a U_T past the form that the headroom rule of the plan (architecture, section 3) follows.

IBIAS drives an NMOS diode whose copies, cascoded at VCN, sink current from the VBP diode, the PMOS stack (VCP) and the VTAIL diode. VBP feeds the NMOS stack (VCN, VREFB), the VBN diode and the VCMI diode through PMOS mirrors of its own length. VBP and VCN form a loop with a zero-current state, so the start-up device XMSU (gate at IBIAS, source at VCN, drain at VBP) conducts while VCN sits below the IBIAS node.

Every device is a whole number of fingers of a leaf unit of the kit. lib/dsm2/bias_design.tcl sizes them and writes cells/schematic/bias_params.spice, which both the schematic and the layout read. The NMOS sinks on the IBIAS gate take six fingers of 1/5 um for 1 uA (IC 1.09 at tt), so every sink current is a step of IBIAS / 6, and every PMOS mirror takes the finger of the VBP replica, so its current is a step of IBIAS / 8. Each stack's lower device is one or two fingers. The script tries stack currents of 4 to 20 steps and keeps the one that leaves the OTA's own lower device the least margin at or above 0.25 U_T (the source margin of ota_design.tcl) at its worst corner, with the stack's lower device saturated at every corner.

The VBP, VBN and VTAIL diodes are replicas of the OTA devices that they bias. Each takes the finger of its OTA device and the whole number of fingers nearest to carrying 1 uA at the OTA's current per finger. Every replica is fed 1 uA, so its current per finger differs from the OTA's by the rounding, as listed below from ``tclsh lib/dsm2/bias_design.tcl`` on commit 1c40f3a.

======  =====  ============  ======  ======  ==  ===========  ======
Pin     Role   Device        W (um)  L (um)  ng  nA a finger  OTA nA
======  =====  ============  ======  ======  ==  ===========  ======
VBP     PSRC   sg13_lv_pmos  16      1       8   125.0        129.0
VBN     NSRC   sg13_lv_nmos  32      5       8   125.0        122.0
VTAIL   TAIL   sg13_lv_pmos  6       1       3   333.3        324.3
======  =====  ============  ======  ======  ==  ===========  ======

2. Pins
=======

The pins are listed in the table below in the order of the subcircuit.

======  =========  ====================================================
Pin     Direction  Use
======  =========  ====================================================
IBIAS   input      1 uA into the cell
VBN     output     gates of the NMOS folding sources
VCN     output     gates of the NMOS cascodes
VBP     output     gates of the PMOS output sources
VCP     output     gates of the PMOS cascodes
VTAIL   output     gate of the PMOS tail source
VREFB   output     booster reference, the drain of the lower NMOS device
VCMI    output     OTA input common mode, 0.35 V at tt
VDD     supply     1.08 V to 1.32 V
VSS     supply     ground
======  =========  ====================================================

A PMOS cascode that runs at a higher IC than XMPB puts its source nearer VDD than the PMOS stack node, which leaves its source device less headroom. The OTA's PMOS cascodes should therefore run at the current density of XMPB (W_PB / L_PB for 1 uA) or below.

3. Sizes
========

The devices printed by ``tclsh lib/dsm2/bias_design.tcl`` on commit 1c40f3a are listed below. The parameter name is the one in bias_params.spice.

========  =====  ============  ======  ======  ===  =========
Device    Param  Leaf unit     W (um)  L (um)  ng   I (uA)
========  =====  ============  ======  ======  ===  =========
XMNI      MNS    nmos_w1_l5    6       5       6    1.000
XMNS1     NSP    nmos_w1_l5    6       5       6    1.000
XMNS4     NSS    nmos_w1_l5    10      5       10   1.667
XMNS5     NST    nmos_w1_l5    6       5       6    1.000
XMNC1     NCP    nmos_w4_l2    88      2       22   1.000
XMNC4     NCS    nmos_w4_l2    148     2       37   1.667
XMNC5     NCT    nmos_w4_l2    88      2       22   1.000
XMNA      NA     nmos_src      2       2       2    1.875
XMNB      NB     nmos_w4_l2    380     2       95   1.875
XMNB3     DN     nmos_w4_l5    32      5       8    1.000
XMCM      CM     nmos_w1_l5    1       5       1    0.750
XMSU      SU     nmos_w1_l5    1       5       1    0
XMPD1     DP     pmos_w2_l1    16      1       8    1.000
XMPS2     MPS    pmos_w2_l1    30      1       15   1.875
XMPS3     MPN    pmos_w2_l1    16      1       8    1.000
XMPS6     MPC    pmos_w2_l1    12      1       6    0.750
XMPT      DT     pmos_w2_l1    6       1       3    1.000
XMPA      PA     pmos_w2_l1    2       1       1    1.667
XMPB      PB     pmos_w2_l1    430     1       215  1.667
========  =====  ============  ======  ======  ===  =========

The VCMI diode is one finger of 1/5 um, fed 0.75 uA so that it runs at the current density of the 1.33 um diode that gives 0.35 V at tt. The start-up device is one finger of the same unit, 1/5 um in place of 0.3/5 um, and is off in normal operation because its gate sits below VCN.

4. Headroom and current
=======================

The budget below was printed by ``tclsh lib/dsm2/bias_design.tcl`` on commit 1c40f3a at slow_hot (U_T = 34.31 mV, VDD = 1.08 V). MNS is a sink under an NMOS cascode and MNC its cascode. NSRC, PSRC and TAIL are the OTA's folding source, output source and tail at their design currents under the cell's VCN, VCP and VCMI.

======  =====  =========  ===========  =========
Device  IC     VDS (mV)   vdsat (mV)   Margin
======  =====  =========  ===========  =========
NA      2.534  233.4      217.4        0.47 U_T
NSRC    0.200  161.4      148.9        0.36 U_T
PA      2.550  237.9      217.8        0.59 U_T
PSRC    0.197  161.8      148.8        0.38 U_T
MNS     1.091  204.2      182.4        0.64 U_T
MNC     0.031  404.3      139.3        7.72 U_T
TAIL    0.494  294.5      162.1        3.86 U_T
======  =====  =========  ===========  =========

The same run gave a worst margin of 0.28 U_T (NSRC at fast_hot_low) over the five tile corners, and a current of 8.292 uA, IBIAS included, against the 10 uA budget. The stack currents come in steps, so the OTA's lower devices keep 0.03 to 0.11 U_T more than the 0.25 U_T target at their worst corners.

5. Start-up and tracking
========================

The bench benches/bias_start.sp ramps VDD and IBIAS from zero over 20 us and runs 200 us, then sweeps IBIAS from 0.25 to 4 uA. Test copies of the OTA's NMOS and PMOS sources, built from the VBN and VBP replicas under cascodes at VCN and VCP, drive VDD / 2, and their current over IBIAS is the ratio. The replicas carry IBIAS by design. The figures below were printed by ``OMP_NUM_THREADS=1 tclsh tests/test_bias.tcl`` on commit 1c40f3a, with PDK_ROOT naming the kits' folder.

============  ===========  =============  =============  ========  ==============
Corner        Start error  NMOS ratio     PMOS ratio     VCMI      VCMI sweep
============  ===========  =============  =============  ========  ==============
tt            0.0129 %     1.003..1.019   0.952..0.968   0.354 V   0.262..0.511 V
slow_hot      0.0177 %     1.082..1.329   1.003..1.167   0.368 V   0.246..0.577 V
slow_cold     0.0072 %     0.840..0.903   0.870..0.901   0.410 V   0.335..0.537 V
fast_cold     0.0097 %     0.948..0.991   0.919..0.936   0.332 V   0.259..0.458 V
fast_hot_low  0.0098 %     1.166..2.477   1.034..1.377   0.291 V   0.178..0.495 V
============  ===========  =============  =============  ========  ==============

The limits of benches/bias_measure.tcl are a start error of 1 %, ratios of 0.8 to 1.2 over the sweep, and VCMI from 0.27 to 0.43 V, both at 1 uA and over the sweep. The cell starts at every corner. VCMI is the VGS of one diode, so it follows IBIAS and fails its limit over the sweep at every corner. The NMOS ratio exceeds 1.2 at slow_hot and fast_hot_low, and the PMOS ratio at fast_hot_low, at the low end of the sweep. The PMOS ratio at 1 uA follows the VBP replica, which runs 3 % below the OTA's current per finger.

6. Layout
=========

lib/dsm2/bias_layout.tcl (``dsm2::layout_bias``) draws the cell from the sizes in bias_params.spice and writes build/dsm2/bias.gds, bias.mag and bias.cdl, with its two group tiles under build/dsm2/bias. The NMOS devices form the tile bias_nmos_ring (76.7 x 201.7 um) inside a substrate guard ring, and the PMOS devices form bias_pmos_ring (72.2 x 111.1 um) in one N-well inside a well guard ring, 4 um above it. Each tile is drawn by tiles::array_tile as a stack of arrays, each array drawn by tiles::array_band with a dummy row below and above it, a dummy at both ends of every row and tie strips at odd row counts from its edges.

The two mirrors come from tiles::mirror_arrays, which places every device of an array on the centre of its grid through tiles::cc_grid. The NMOS mirror is a source array of the IBIAS diode and its three copies, with a cascode array on VCN above it, and the PMOS mirror is the VBP diode and its three copies. Every other device is an array of its own, in as few rows as hold it. The one-unit devices XMCM, XMSU and XMPA share a leaf unit with a mirror array, and a second one-unit device of another net in the same run of rows could not share its centre, so each stands in a row of its own between dummy rows. The arrays are listed below, bottom first.

==============  ======================================  ============  =======  ======================
Tile            Devices (units)                         Leaf unit     Grid     Drawn by
==============  ======================================  ============  =======  ======================
bias_nmos_ring  XMNI 6, XMNS1 6, XMNS4 10, XMNS5 6      nmos_w1_l5    4 x 8    tiles::mirror_arrays
bias_nmos_ring  XMNC1 22, XMNC4 37, XMNC5 22            nmos_w4_l2    5 x 17   tiles::mirror_arrays
bias_nmos_ring  XMNB 95                                 nmos_w4_l2    5 x 19   tiles::cc_grid
bias_nmos_ring  XMNB3 8                                 nmos_w4_l5    2 x 4    tiles::cc_grid
bias_nmos_ring  XMNA 2                                  nmos_src      1 x 2    tiles::cc_grid
bias_nmos_ring  XMCM 1                                  nmos_w1_l5    1 x 1    tiles::cc_grid
bias_nmos_ring  XMSU 1                                  nmos_w1_l5    1 x 1    tiles::cc_grid
bias_pmos_ring  XMPD1 8, XMPS2 15, XMPS3 8, XMPS6 6     pmos_w2_l1    3 x 13   tiles::mirror_arrays
bias_pmos_ring  XMPT 3                                  pmos_w2_l1    1 x 3    tiles::cc_grid
bias_pmos_ring  XMPB 215                                pmos_w2_l1    8 x 27   tiles::cc_grid
bias_pmos_ring  XMPA 1                                  pmos_w2_l1    1 x 1    tiles::cc_grid
==============  ======================================  ============  =======  ======================

The odd counts XMNC4 (37) and XMPS2 (15) take the centre cell of their odd grids. tiles::array_band gives every row a track for each net that the row holds, so a row that lacks one device is shallower and, from three rows on, moves the mirrored rows off their centre. tiles::mirror_arrays therefore refuses a grid whose rows hold different nets, which rules out 4 x 7 for the NMOS sources. The grids were chosen for the least area among a handful tried, so the cell is narrow and tall. Both tiles route every net to the same list of Metal3 straps, the PMOS tile is moved sideways so that its straps line up with the NMOS ones, and the straps are joined across the gap between the rings, where the ports are labelled.

The checks below were run on commit 9b99067 (sign-off) and 841f7cf (make rules and make kit-lvs), whose layouts are equal. The earlier layout of commit 942201a, rebuilt in a scratch copy with the rest of this build, is given beside them, with its sign-off figures of commit 1c40f3a and its wiring of commit f3df96e, which drew the same layout.

===========================================================  ==========================================  ==========================================
Command                                                      Result                                      942201a
===========================================================  ==========================================  ==========================================
``signoff run signoff/dsm2.toml --only drc,lvs,pex``         drc, lvs and pex PASS, bias.area_um2 24281  drc, lvs and pex PASS, bias.area_um2 19581
``signoff extract signoff/dsm2.toml bias``                   match, 76.7 x 316.7 um                      match, 110.2 x 177.7 um
pex wiring of the bias                                       2314 fF                                     2504 fF (on f3df96e)
``python3 rules/tile_check.py .../bias_nmos.gds bias_nmos``  PASS, 5 arrays, centroids within 0.000 um   FAIL, 14.0 um between two IBIAS copies
``python3 rules/tile_check.py .../bias_pmos.gds bias_pmos``  PASS, 3 arrays, centroids within 0.000 um   FAIL, 2.0 um between two VBP mirrors
``python3 rules/lu_b.py build/dsm2/bias.gds bias``           PASS, worst 14.71 um                        PASS, worst 10.35 um
``python3 rules/wide_metal.py build/dsm2/bias.gds bias``     PASS, 356 wide edges                        PASS, 156 wide edges
``make kit-lvs`` (bias line)                                 PASS, 19 devices, 19 after merging          PASS, 19 devices, 19 after merging
===========================================================  ==========================================  ==========================================

tile_check counts five NMOS arrays and three PMOS arrays because a run of rows holding one unit is no array to it. After commit 390414f the two tiles were renamed bias_nmos_ring and bias_pmos_ring, with the same geometry, so that tile_check also checks their guard rings: ``make rules`` then reads PASS with a closed substrate ring around 394 devices and a closed well ring around 389 devices. The area grows by 4700 um2, most of it in the dummy rows that every array now has (XMNB, XMNB3 and the cascodes each add two rows of 4/2 or 4/5 um dummies) and in the rows of the one-unit devices.

Magic extracts every leaf unit as a device of its own, 783 with the dummies in place of the schematic's 19 (641 in the layout of commit 942201a), and ngspice runs ota_dc far slower on them. The bias therefore enters the benches through its own extraction (``extracted`` in signoff/dsm2.toml), written by ``make extracted``: Magic's extraction with capacitance only, the fingers of each device merged into one and the shorted dummies dropped. The runs below used lib/dsm2/merge_extracted.tcl, which the ota's lib/dsm2/merge_fingers.tcl replaced at the merge of the two layouts (it also names each device as in the schematic). Wire resistance is left out because the cell carries DC currents of about 1 uA. The slow_hot runs of ``OMP_NUM_THREADS=1 signoff sim CONFIG ota_dc --corner slow_hot`` below compare the forms, the unmerged ones on commit 1816cde with a copy of signoff/dsm2.toml, the merged one on commit f3df96e.

==============================================  =========  ===========  ===========
Bias netlist in ota_dc                          Gain (dB)  Swing (Vpp)  Run time
==============================================  =========  ===========  ===========
schematic (``--schematic``)                     51.199     0.8767       44 s
Magic extraction with resistance, unmerged      none       none         past 30 min
Magic extraction without resistance, unmerged   51.199     0.8781       16.7 min
the same, fingers merged (signoff/dsm2.toml)    51.198     0.8759       56 s
==============================================  =========  ===========  ===========

The run with resistance ended at signoff's 30-minute time-out without a figure. The merged netlist reads within 0.0022 Vpp and 0.001 dB of the unmerged one. With it, ``signoff run signoff/dsm2.toml --only drc,lvs,pex`` on commit f3df96e passed drc, lvs and pex, and pex reported 2504 fF of wiring.

With the merged extraction of the bias and the ota schematic, ``OMP_NUM_THREADS=1 signoff sim signoff/dsm2.toml ota_dc --corner C`` on commit f3df96e reads as follows.

==========  =========  ==========
Corner      Gain (dB)  Swing (Vpp)
==========  =========  ==========
tt          56.747     1.3642
slow_hot    51.198     0.8759
slow_cold   59.059     1.2900
fast_cold   61.201     1.7895
==========  =========  ==========

With the common-centroid layout and both cells on their lean extractions, ``OMP_NUM_THREADS=1 signoff sim signoff/dsm2.toml ota_dc --corner C --samples 0`` on commit 9b99067 and the same command for noise on commit b4df897 read as follows. The columns marked 942201a are the same runs with the bias layout of that commit, rebuilt and extracted in a scratch copy.

==========  =========  =========  ===========  ===========  ==========  ==========
Corner      Gain (dB)  942201a    Swing (Vpp)  942201a      Noise (uV)  942201a
==========  =========  =========  ===========  ===========  ==========  ==========
tt          56.479     56.481     1.2983       1.2985       14.055      14.055
slow_hot    50.957     50.958     0.7956       0.7954       17.184      17.184
slow_cold   58.827     58.828     1.2414       1.2414       12.404      12.404
fast_cold   60.966     60.969     1.7086       1.7087       11.712      11.712
==========  =========  =========  ===========  ===========  ==========  ==========

The layout moves the gain by 3 mdB at most and the swing by 0.2 mVpp, and the noise not at all. The swing row stays missed at slow_hot (section 7).

The fault bias_ratio (tests/faults/bias_ratio.patch) still applies. It gives XMNA 200 units, which the layout draws in 11 rows of 19, and XMNB 10 units in one row. ``signoff run signoff/dsm2.toml --only faults -j 2`` on commit 841f7cf caught it with spec:ota_gain at 34.398 to 43.481 dB over the four corners, against 34.4 to 43.5 dB on commit 74855a2, while the clean copy met the row (50.957 dB at slow_hot).


7. Folding current at slow_hot
==============================

With the bias cell, ota_dc reads 0.8811 Vpp at slow_hot on the previous sizes (commit 678fd13), against the 0.9 Vpp row, and the OTA's folding sources carry 11.5 uA in place of 10 uA. An operating point of the bias cell at slow_hot on those sizes, with a 0 V source in series with every drain, splits the error into three parts, listed below.

======================================================  ============  ===========
Cause                                                   Error         Run
======================================================  ============  ===========
IBIAS diode at 203 mV against 311 mV on XMNS1           +6.3 %        op, 678fd13
XMPS3 at 953 mV source-drain against 306 mV on XMPD1    +3.0 %        op, 678fd13
VBN diode at 127 mV against 180 mV on a folding source  +5.1 %        op, 678fd13
======================================================  ============  ===========

The VBN diode carries 1.068 uA against the 0.976 uA of the design, and a copy of it with its drain at 180 mV carries 1.122 uA. The product, 1.151, matches the folding current.

The attempts below were each run as a copy of the slow_hot deck of ``signoff sim signoff/dsm2.toml ota_dc --schematic --corner slow_hot`` with the bias subcircuit replaced, read by benches/ota_post.tcl. The folding and output currents are those of XMNS1 and XMPS1 of the OTA at the midscale sample (28 periods plus 383 ns). Tries 1 and 2 start from the sizes of commit 678fd13, the others from those of commit 1c40f3a. Only try 3 is committed.

====  ============================================================  =======  =======  ======
Try   Change to the bias cell                                       Fold uA  Out uA   Vpp
====  ============================================================  =======  =======  ======
0     none, commit 678fd13                                          11.50    5.29     0.8811
1     VBN replica under a 7-finger cascode at VCN, its gate held    ..       ..       0.8908
      by a follower on a one-finger sink (tiles::cascode_mirror)
2     try 1, and the IBIAS diode under a cascode at VCN with a      10.39    4.45     0.8946
      follower on a three-finger sink
3     whole leaf fingers, commit 1c40f3a                            11.13    4.97     0.8767
4     try 3, VCN to the OTA 10 mV lower (ideal source)              11.07    4.91     0.9049
5     try 3, VCP to the OTA 10 mV higher (ideal source)             11.13    4.97     0.8788
6     try 3, VBN to the OTA 2 mV lower (ideal source)               10.72    4.56     0.8859
7     try 3, VTAIL to the OTA 10 mV lower (ideal source)            11.21    3.96     0.8950
8     N stack sized for 0 U_T of NSRC margin in place of 0.25 U_T   11.06    4.92     0.8965
      (NA 1 finger, NB 92, XMPS2 7 at 0.875 uA), VCN 7.1 mV lower
9     try 8, and the IBIAS diode cascoded as in try 2               11.07    4.92     0.8942
====  ============================================================  =======  =======  ======

Try 2 removes most of the folding error, yet moves the swing by 0.014 Vpp only, and try 7 shows that even the design output current (3.96 uA) leaves the swing at 0.895 Vpp. The folding current is therefore not what holds the swing below its row. The swing at slow_hot is set by VCN (try 4), which the NMOS stack places so that the OTA's folding sources keep 0.25 U_T above U_T v_dssat at their worst corner, fast_hot_low, where the design script puts them at 0.28 U_T against 0.36 U_T at slow_hot. Sizing the stack for no margin above the headroom rule (try 8) lowers VCN by 7.1 mV, not the 8 to 10 mV that the row needs, because the stack current comes in steps of IBIAS / 8, and one step less puts the folding sources below the headroom rule at every upper finger count that keeps the stack's lower device saturated. The swing row and the 0.25 U_T source margin of ota_design.tcl cannot both be met at slow_hot by the bias cell, so the committed sizes keep the margin.

The follower of try 1 does not keep the replica's cascode saturated at fast_hot_low by the EKV budget of the design script (3.6 U_T short with one sink finger, 1.2 U_T with three), so tries 1 and 2 are not committed. With whole fingers the IBIAS mirror no longer adds to the error (try 9). Cascoding the references (the earlier try noted in section 5 of the OTA datasheet) gave 0.884 Vpp.

The whole-finger sizes of commit 1c40f3a read as follows with ``OMP_NUM_THREADS=1 signoff sim signoff/dsm2.toml ota_dc --schematic --corner C`` on that commit.

==========  =========  ==========
Corner      Gain (dB)  Swing (Vpp)
==========  =========  ==========
tt          56.749     1.3648
slow_hot    51.199     0.8767
slow_cold   59.061     1.2905
fast_cold   61.203     1.7904
==========  =========  ==========

The VBN replica now runs 2.5 % above the folding source's current per finger, and the N stack leaves NSRC 0.36 U_T in place of 0.34 U_T at slow_hot, which together cost 0.004 Vpp there.

8. Known misses
===============

With XMSU removed (tests/cases/bias_no_startup.patch) the cell still starts at every corner, because the ramps lift VCN before the loop can hold at zero. The start-up device is therefore not proven by a failing copy, and the case is listed in tests/misses with the VCMI, slow_hot and fast_hot_low rows. ota_swing stays below its row at slow_hot, as section 7 describes.
