.. ----------------------------------------------------------------------
.. bias.rst: datasheet of the bias cell
.. ----------------------------------------------------------------------

=========
Bias cell
=========

1. Design
=========

The bias cell takes IBIAS = 1 uA and gives the gate voltages of the folded-cascode OTA and its 0.35 V input common mode. Every replica that sets an OTA current through the output common mode runs at the drain voltage of the OTA device that it copies, so that the switched-capacitor CMFB of the OTA settles with CMC at VBP and the output common mode at VDD / 2 at every corner.

IBIAS flows into the drain of MNR, a cascode at VCN over MNB3, the VBN replica. MNB3 runs at the current per finger of the OTA's folding sources, and MNR at VCN puts its drain (FR) where the OTA's cascode puts the folding node. The gate of MNB3 is held by a level shift of three one-finger devices in series (MDL1 to MDL3, gates on IBIAS), which carries the current of the two-finger pull-down MNK at VBN and holds MNR's drain a VGS above VBN. Every NMOS sink of the cell (MNS1, MNS5, MNS4) is a copy of MNB3 on VBN under a cascode at VCN of its own count, so each sink's drain sits at FR. An error of the VBN replica therefore moves the VBP replica, the tail and the folding sources together, and the output common mode does not follow it.

MNS1 feeds the VBP replica MPD1, whose drain sits under the cascode MPR at VCP, where the OTA's output sources sit. MPR's drain (INP) lies a VGS of the NMOS level shift MDP below VBP, and the two-finger pull-up MPK at VBP carries MDP's current. MNS5 feeds the tail diode MPT and MNS4 the PMOS series-ratio stack (MPA, MPB) that sets VCP. The NMOS series-ratio stack (MNA, MNB), fed by MPS2 from VBP, sets VCN, and MPS6 feeds the VCMI diode MCM. The start-up device MSU (gate at VBN, source at VCN, drain at VBP) conducts while VCN sits below VBN, which it does only in the zero-current state.

The tail diode MPT is a bare replica. The OTA tail's drain sits at VCMI plus the pair's VSG, 631 to 891 mV over the corners, while VTAIL sits at 626 to 823 mV, and no single level shift follows both (Bias replicas and the output common mode, section 3).

Every device is a whole number of fingers of a leaf unit of the kit. lib/dsm2/bias_design.tcl sizes them and writes cells/schematic/bias_params.spice, which the schematic (typed out by cells/schematic/bias_schematic.tcl) and the layout both read. Each series-ratio stack's current and lower finger count are searched so that the OTA's lower device of that side lands at a target margin over U_T v_dssat by the script's EKV estimate: 0.25 U_T for the PMOS side, and -0.3 U_T for the NMOS side. The NMOS target lies below zero because the EKV estimate places the folding node about 15 mV below the simulated one. VCN was placed by ota_dc at slow_hot and fast_hot_low, where the gain and swing rows both hold with margin (Bias replicas and the output common mode, section 4), and the bias_start bench holds the folding source above the model's own saturation voltage (section 5).

2. Pins
=======

The pins are listed in the table below in the order of the subcircuit.

======  =========  ====================================================
Pin     Direction  Use
======  =========  ====================================================
IBIAS   input      1 uA into the cell
VBN     output     gates of the NMOS folding sources
VCN     output     gates of the NMOS cascodes
VBP     output     reference of the OTA's CMFB, the VBP replica's gate
VCP     output     gates of the PMOS cascodes
VTAIL   output     gate of the PMOS tail source
VREFB   output     drain of the lower NMOS stack device
VCMI    output     OTA input common mode, 0.35 V at tt
VDD     supply     1.08 V to 1.32 V
VSS     supply     ground
======  =========  ====================================================

3. Sizes
========

The devices printed by ``tclsh lib/dsm2/bias_design.tcl`` on commit d4596c4 are listed below. The parameter name is the one in bias_params.spice.

======  =====  ============  ======  ======  ===  ======
Device  Param  Leaf unit     W (um)  L (um)  ng   I (uA)
======  =====  ============  ======  ======  ===  ======
MNB3    DN     nmos_w4_l5    24      5       6    0.750
MNR     DNC    nmos_w4_l2    24      2       6    0.750
MNK     DNK    nmos_w4_l5    8       5       2    0.250
MDL1-3  DNL    nmos_w1_l5    1       5       1    0.250
MNS1    NSP    nmos_w4_l5    40      5       10   1.250
MNC1    NCP    nmos_w4_l2    40      2       10   1.250
MNS5    NST    nmos_w4_l5    32      5       8    1.000
MNC5    NCT    nmos_w4_l2    32      2       8    1.000
MNS4    NSS    nmos_w4_l5    56      5       14   1.750
MNC4    NCS    nmos_w4_l2    56      2       14   1.750
MPD1    DP     pmos_w2_l1    16      1       8    1.000
MPR     DPC    pmos_w2_l1    30      1       15   1.000
MPK     DPK    pmos_w2_l1    4       1       2    0.250
MDP     DPL    nmos_w4_l5    4       5       1    0.250
MPT     DT     pmos_w2_l1    6       1       3    1.000
MPS2    MPS    pmos_w2_l1    12      1       6    0.750
MPS6    MPC    pmos_w2_l1    12      1       6    0.750
MNA     NA     nmos_src      1       2       1    0.750
MNB     NB     nmos_w4_l2    176     2       44   0.750
MPA     PA     pmos_w2_l1    2       1       1    1.750
MPB     PB     pmos_w2_l1    436     1       218  1.750
MCM     CM     nmos_w1_l5    1       5       1    0.750
MSU     SU     nmos_w1_l5    1       5       1    0
======  =====  ============  ======  ======  ===  ======

MNB3, MNK and the sinks run at 125 nA a finger against 122 nA in the OTA's folding sources, MPD1 at 125 nA against 129 nA in the output sources, and MPT at 333 nA against 324 nA in the tail. The same run gives a current of 6.50 uA from VDD, IBIAS included, against the 10 uA budget.

4. Headroom
===========

The budget below was printed by the same run at slow_hot (U_T = 34.31 mV, VDD = 1.08 V). NSRC and PSRC are the OTA's folding and output sources under the cell's VCN and VCP, and TAIL the OTA's tail under the pair at VCMI. The sinks NSP, NST and NSS sit at the level of DN and have the same row.

======  =====  ========  ==========  ========
Device  IC     VDS (mV)  vdsat (mV)  Margin
======  =====  ========  ==========  ========
NA      2.028  222.5     206.5       0.47 U_T
NSRC    0.200  145.5     148.9       -0.10 U_T
PA      2.677  240.4     220.3       0.58 U_T
PSRC    0.197  165.4     148.8       0.49 U_T
DN      0.204  151.8     149.2       0.08 U_T
DNC     0.084  365.6     142.6       6.50 U_T
DP      0.190  164.8     148.5       0.48 U_T
DPC     0.102  412.3     143.6       7.83 U_T
NCP     0.084  351.1     142.6       6.08 U_T
NCT     0.084  577.2     142.6       12.67 U_T
NCS     0.084  452.1     142.6       9.02 U_T
TAIL    0.494  294.5     162.1       3.86 U_T
======  =====  ========  ==========  ========

The script fails a device below its floor at any of the five corners: zero for every row, and the NMOS target for the rows at the folding node's level (NSRC, DN and the sinks). Its worst margins are NSRC at -0.13 U_T (tt), -0.10 (slow_hot), -0.02 (slow_cold), -0.10 (fast_cold) and -0.17 (fast_hot_low). These are EKV estimates; the simulated margin is in section 5.

5. Start-up, tracking and folding margin
========================================

The bench benches/bias_start.sp ramps VDD and IBIAS from zero over 20 us and runs 200 us, then sweeps IBIAS from 0.25 to 4 uA. Two test copies drive VDD / 2: the VBN replica widened by its pull-down units under its cascode at VCN, and the VBP replica under its cascode at VCP, so each carries IBIAS by design, and their current over IBIAS is the ratio. A copy of the OTA's folding source under its cascode, at the OTA's sizes, takes 6 uA of the pair's share for 1 uA of IBIAS, and benches/bias_measure.tcl reads its drain-source voltage against the model's own vdss at 1 uA (fold margin). The figures below were printed by ``OMP_NUM_THREADS=1 tclsh tests/test_bias.tcl`` on the tree of commit 88e1c91, with PDK_ROOT naming the kits' folder.

============  ===========  ============  ============  ========  ============  =============
Corner        Start error  NMOS ratio    PMOS ratio    VCMI      VCMI sweep    Fold margin
============  ===========  ============  ============  ========  ============  =============
tt            0.0135 %     0.993..1.001  0.986..0.998  0.358 V   0.265..0.516  26.4 mV
slow_hot      0.0248 %     1.004..1.064  0.999..1.066  0.371 V   0.249..0.581  29.2 mV
slow_cold     0.0069 %     0.969..0.974  0.955..0.962  0.417 V   0.340..0.546  32.4 mV
fast_cold     0.0095 %     0.986..0.990  0.977..0.985  0.338 V   0.262..0.465  24.0 mV
fast_hot_low  0.0386 %     1.019..1.468  1.019..1.479  0.295 V   0.193..0.496  17.9 mV
============  ===========  ============  ============  ========  ============  =============

The limits of benches/bias_measure.tcl are a start error of 1 %, ratios of 0.8 to 1.2 over the sweep, VCMI from 0.27 to 0.43 V at 1 uA and over the sweep, and a fold margin of at least 0 mV. The cell starts at every corner, the folding source keeps 17.9 mV or more above vdss, and both ratios stay within 0.955 to 1.066 over the sweep at every corner but fast_hot_low. The folding source's drain sits at 137.9 to 174.9 mV against a vdss of 88.3 to 146.0 mV.

tests/test_bias.tcl compares the fold margin at slow_hot with a calculation from the operating point, VDS less U_T (sqrt(4 IC + 1) + 3) at the IC of the source's current: 29.2 mV simulated against 25.6 mV (IC 0.206), within the 5 mV allowed.

6. Output common mode
=====================

ota_dc runs the cell with the OTA in the int1 configuration and prints cm_error_mv, the output common mode at midscale against VDD / 2, which the project's row ota_cm_error holds at 15 mV. The figures below were printed by ``OMP_NUM_THREADS=1 signoff sim signoff/dsm2.toml ota_dc --samples 0 -j 6`` on commit 0674eae, on the lean extractions of both cells that signoff simulates.

============  =========  ===========  ===========
Corner        Gain (dB)  Swing (Vpp)  cm_error_mv
============  =========  ===========  ===========
tt            56.840     1.3943       0.900
slow_hot      51.952     0.9594       1.659
slow_cold     58.307     1.3197       4.553
fast_cold     61.049     1.8092       0.008
fast_hot_low  52.996     0.9678       0.197
============  =========  ===========  ===========

tests/test_ota.tcl runs two broken copies of the bias netlist at fast_hot_low on the schematics. With MNS1 drawn with 6 units in place of 10, the VBP replica carries about half its current and cm_error_mv reads 20.732 mV. With the folding replica put back to a bare diode, cm_error_mv reads 3.441 mV, inside the row, because the sinks follow the diode's error, so that case is a listed miss (section 8).

7. Layout
=========

lib/dsm2/bias_layout.tcl (``dsm2::layout_bias``) draws the cell from the sizes in bias_params.spice and writes build/dsm2/bias.gds, bias.mag and bias.cdl, with its two group tiles under build/dsm2/bias. The NMOS devices form the tile bias_nmos_ring inside a substrate guard ring, and the PMOS devices form bias_pmos_ring in one N-well inside a well guard ring above it. Each tile is drawn by tiles::array_tile as a stack of arrays, each with a dummy row below and above it and a dummy at both ends of every row. The arrays are listed below, bottom first.

==============  ===================================================  ============  =======  ======================
Tile            Devices (units)                                      Leaf unit     Grid     Drawn by
==============  ===================================================  ============  =======  ======================
bias_nmos_ring  MNK 2, MNB3 6, MNS1 10, MNS5 8, MNS4 14              nmos_w4_l5    4 x 10   tiles::mirror_arrays
bias_nmos_ring  MNR 6, MNC1 10, MNC5 8, MNC4 14                      nmos_w4_l2    2 x 19   tiles::mirror_arrays
bias_nmos_ring  MNB 44                                               nmos_w4_l2    2 x 22   tiles::cc_grid
bias_nmos_ring  MNA 1                                                nmos_src      1 x 1    tiles::cc_grid
bias_nmos_ring  MDP 1                                                nmos_w4_l5    1 x 1    tiles::cc_grid
bias_nmos_ring  MDL1 1, MDL2 1, MDL3 1, MCM 1, MSU 1, each alone     nmos_w1_l5    1 x 1    tiles::cc_grid
bias_pmos_ring  MPK 2, MPD1 8, MPS2 6, MPS6 6                        pmos_w2_l1    2 x 11   tiles::mirror_arrays
bias_pmos_ring  MPR 15                                               pmos_w2_l1    1 x 15   tiles::cc_grid
bias_pmos_ring  MPT 3                                                pmos_w2_l1    1 x 3    tiles::cc_grid
bias_pmos_ring  MPB 218                                              pmos_w2_l1    9 x 25   tiles::cc_grid
bias_pmos_ring  MPA 1                                                pmos_w2_l1    1 x 1    tiles::cc_grid
==============  ===================================================  ============  =======  ======================

Every count of the two mirror arrays is even, so every device of an array has pairs of units about its centre. Both tiles route every net to one list of Metal3 straps, which are joined across the gap between the rings, where the ports are labelled. The checks below were run on the tree of commit d4596c4.

===========================================================  ==================================================
Command                                                      Result
===========================================================  ==================================================
``signoff run signoff/dsm2.toml --only drc,lvs,pex``         drc, lvs and pex PASS, bias.area_um2 29062
``python3 rules/tile_check.py ... bias_nmos_ring``           PASS, 3 arrays, centroids within 0.000 um, closed substrate ring around 315 devices
``python3 rules/tile_check.py ... bias_pmos_ring``           PASS, 4 arrays, centroids within 0.000 um, closed well ring around 424 devices
``python3 rules/lu_b.py build/dsm2/bias.gds bias``           PASS, worst 9.495 um
``python3 rules/wide_metal.py build/dsm2/bias.gds bias``     PASS, 372 wide edges
``tclsh checks/kit_lvs.tcl`` (bias)                          PASS, 25 devices, 25 after merging
===========================================================  ==================================================

The cell takes 29062 um2 against the 9000 um2 of the plan's floorplan. Magic's RC extraction holds 739 devices with the dummies and 8438 resistors (``signoff extract signoff/dsm2.toml bias`` on commit 88e1c91). ngspice does not start ota_dc on the RC netlists of this bias with the ota under KLU, so signoff simulates the lean extractions that make writes (Folded-cascode OTA datasheet, section 8, and the pending row todo:dsm2:compute_budget).

The fault bias_ratio (tests/faults/bias_ratio.patch) draws MNA with 100 units and MNB with 4. On the schematic bench bias_start with that patch, VREFB sits at 5.1 to 8.3 mV and the folding source's drain at 24.4 to 43.5 mV against a vdss of 89.9 to 148.3 mV over the five corners (a scratch run of the bench's decks on the patched netlist of commit 88e1c91).

8. Known misses
===============

With MSU removed (tests/cases/bias_no_startup.patch) the cell still starts at every corner, because the ramps lift VCN before the loop can hold at zero, so the start-up device is not proven by a failing copy. VCMI is the VGS of one diode and leaves its limits over the IBIAS sweep at every corner, and at fast_hot_low the test copies carry up to 1.47 times IBIAS at the low end of the sweep. The bare-diode case of section 6 does not move the common mode past its row. Each of these is listed in tests/misses.
