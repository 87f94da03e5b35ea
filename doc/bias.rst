.. ----------------------------------------------------------------------
.. bias.rst: datasheet of the bias cell
.. ----------------------------------------------------------------------

=========
Bias cell
=========

1. Design
=========

The bias cell takes IBIAS = 1 uA and gives the gate voltages of the folded-cascode OTA and its 0.35 V input common mode. It follows the self-biased high-swing cascode bias of Vincence, Galup-Montoro and Schneider. Each cascode gate is set by a series-ratio stack: two devices of one length share one gate, the upper one diode-connected. The lower device then sits at alpha = S_lower / (S_lower + S_upper) whatever the current, so its drain (VREFB on the NMOS side) holds U_T v_dssat(IC, alpha) above its source. The stacks are sized for r = q_d / q_s = exp(-4.5), half a U_T past the form that the headroom rule of the plan (architecture, section 3) follows.

IBIAS drives an NMOS diode whose copies, cascoded at VCN, sink current from the VBP diode, the PMOS stack (VCP) and the VTAIL diode. VBP feeds the NMOS stack (VCN, VREFB), the VBN diode and the VCMI diode through PMOS mirrors of its own length. VBP and VCN form a loop with a zero-current state, so the start-up device XMSU (gate at IBIAS, source at VCN, drain at VBP) conducts while VCN sits below the IBIAS node. Sizes come from lib/dsm2/bias_design.tcl, which writes cells/schematic/bias_params.spice.

The VBP, VBN and VTAIL diodes are replicas of the OTA devices that they bias. Each takes the length and finger width of its OTA device from lib/dsm2/ota_design.tcl and runs at its current per finger, with the whole number of fingers nearest to 1 uA. Each stack takes the length of the OTA cascode that its gate drives, and its lower IC is solved so that the OTA's own lower device keeps 0.25 U_T above v_dssat (the source margin of ota_design.tcl) at its worst corner. The replicas printed by ``tclsh lib/dsm2/bias_design.tcl`` on commit f1ba349 are listed below.

======  =====  ============  ======  ======  ==  =========
Pin     Role   Device        W (um)  L (um)  ng  Current
======  =====  ============  ======  ======  ==  =========
VBP     PSRC   sg13_lv_pmos  16      1       8   1.032 uA
VBN     NSRC   sg13_lv_nmos  32      5       8   0.976 uA
VTAIL   TAIL   sg13_lv_pmos  6       1       3   0.973 uA
======  =====  ============  ======  ======  ==  =========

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

3. Headroom and current
=======================

The budget below was printed by ``tclsh lib/dsm2/bias_design.tcl`` on commit f1ba349 at slow_hot (U_T = 34.31 mV, VDD = 1.08 V). MNS is a sink under an NMOS cascode and MNC its cascode. NSRC, PSRC and TAIL are the OTA's folding source, output source and tail at their design currents under the cell's VCN, VCP and VCMI.

======  =====  =========  ===========  =========
Device  IC     VDS (mV)   vdsat (mV)   Margin
======  =====  =========  ===========  =========
NA      2.503  232.7      216.8        0.46 U_T
NSRC    0.200  160.5      148.9        0.34 U_T
PA      2.508  237.1      216.9        0.59 U_T
PSRC    0.197  160.5      148.8        0.34 U_T
MNS     1.026  202.7      180.5        0.65 U_T
MNC     0.031  407.4      139.3        7.81 U_T
TAIL    0.494  294.2      162.1        3.85 U_T
======  =====  =========  ===========  =========

The same run gave a worst margin of 0.25 U_T (NSRC at fast_hot_low) over the five tile corners, and a current of 6.981 uA, IBIAS included, against the 10 uA budget.

4. Start-up and tracking
========================

The bench benches/bias_start.sp ramps VDD and IBIAS from zero over 20 us and runs 200 us, then sweeps IBIAS from 0.25 to 4 uA. Test copies of the OTA's NMOS and PMOS sources, built from the VBN and VBP replicas under cascodes at VCN and VCP, drive VDD / 2, and their current over IBIAS is the ratio. The replicas carry 0.976 and 1.032 of IBIAS by design. The figures below were printed by ``OMP_NUM_THREADS=1 tclsh tests/test_bias.tcl`` on commit f1ba349, with PDK_ROOT naming the kits' folder.

============  ===========  =============  =============  ========  ==============
Corner        Start error  NMOS ratio     PMOS ratio     VCMI      VCMI sweep
============  ===========  =============  =============  ========  ==============
tt            0.0127 %     1.073..1.130   1.006..1.010   0.359 V   0.266..0.516 V
slow_hot      0.0172 %     1.129..1.469   1.050..1.192   0.373 V   0.251..0.583 V
slow_cold     0.0070 %     0.944..0.965   0.873..0.943   0.412 V   0.337..0.539 V
fast_cold     0.0092 %     1.045..1.055   0.920..0.975   0.337 V   0.263..0.464 V
fast_hot_low  0.0093 %     1.211..2.712   1.078..1.450   0.300 V   0.189..0.503 V
============  ===========  =============  =============  ========  ==============

The limits of benches/bias_measure.tcl are a start error of 1 %, ratios of 0.8 to 1.2 over the sweep, and VCMI from 0.27 to 0.43 V, both at 1 uA and over the sweep. The cell starts at every corner. VCMI is the VGS of one diode, so it follows IBIAS and fails its limit over the sweep at every corner. The NMOS ratio exceeds 1.2 at slow_hot and fast_hot_low, and the PMOS ratio at fast_hot_low, at the low end of the sweep. The NMOS ratio also sits above the 0.976 of the replica at 1 uA (1.07 at tt), so VBN gives the OTA more than its design current (section 5 of the OTA datasheet).

5. Known misses
===============

With XMSU removed (tests/cases/bias_no_startup.patch) the cell still starts at every corner, because the ramps lift VCN before the loop can hold at zero. The start-up device is therefore not proven by a failing copy, and the case is listed in tests/misses with the VCMI, slow_hot and fast_hot_low rows.
