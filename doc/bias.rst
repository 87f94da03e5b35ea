=========
Bias cell
=========

1. Design
=========

The bias cell takes IBIAS = 1 uA and gives the gate voltages of the folded-cascode OTA and its 0.35 V input common mode. It follows the self-biased high-swing cascode bias of Vincence, Galup-Montoro and Schneider. Each cascode gate is set by a series-ratio stack: two devices of one length share one gate, the upper one diode-connected. The lower device then sits at alpha = S_lower / (S_lower + S_upper) whatever the current, so its drain (VREFB on the NMOS side) holds U_T v_dssat(IC, alpha) above its source. The stacks are sized for r = q_d / q_s = exp(-4.5), half a U_T past the form that the headroom rule of the plan (architecture, section 3) follows.

IBIAS drives an NMOS diode whose copies, cascoded at VCN, sink 1 uA each from the VBP diode, the PMOS stack (VCP) and the VTAIL diode. VBP feeds the NMOS stack (VCN, VREFB), the VBN diode and the VCMI diode. VBP and VCN form a loop with a zero-current state, so the start-up device XMSU (gate at IBIAS, source at VCN, drain at VBP) conducts while VCN sits below the IBIAS node and is cut off by about 90 mV in operation. Sizes come from lib/dsm2/bias_design.tcl, which writes cells/schematic/bias_params.spice.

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

The budget below was printed by ``tclsh lib/dsm2/bias_design.tcl`` on commit ca6b159 at slow_hot (U_T = 34.31 mV, VDD = 1.08 V). MNS is a sink under an NMOS cascode and MNC its cascode.

======  =====  =========  ===========  =========
Device  IC     VDS (mV)   vdsat (mV)   Margin
======  =====  =========  ===========  =========
NA      4.129  262.1      246.5        0.45 U_T
PA      2.914  245.2      225.0        0.59 U_T
MNS     1.026  199.8      180.5        0.56 U_T
MNC     0.103  395.7      143.7        7.35 U_T
======  =====  =========  ===========  =========

The same run gave a worst margin of 0.34 U_T (PA at slow_cold) over the five tile corners, and a current of 7 branches of 1 uA, IBIAS included, against the 10 uA budget.

4. Start-up and tracking
========================

The bench benches/bias_start.sp ramps VDD and IBIAS from zero over 20 us and runs 200 us, then sweeps IBIAS from 0.25 to 4 uA. Test copies of an NMOS and a PMOS cascoded source, biased by the cell, drive VDD / 2, and their current over IBIAS is the ratio. The figures below were printed by ``tclsh benches/bias_run.tcl build/bias_start`` on commit ca6b159.

============  ===========  =============  =============  ========  ==============
Corner        Start error  NMOS ratio     PMOS ratio     VCMI      VCMI sweep
============  ===========  =============  =============  ========  ==============
tt            0.0077 %     0.983..1.001   0.954..0.975   0.354 V   0.262..0.510 V
slow_hot      0.0107 %     1.033..1.171   1.010..1.120   0.368 V   0.247..0.578 V
slow_cold     0.0045 %     0.866..0.926   0.850..0.935   0.408 V   0.334..0.536 V
fast_cold     0.0059 %     0.922..0.958   0.880..0.950   0.332 V   0.259..0.456 V
fast_hot_low  0.0083 %     1.060..1.575   1.025..1.338   0.293 V   0.183..0.495 V
============  ===========  =============  =============  ========  ==============

The limits of benches/bias_measure.tcl are a start error of 1 %, ratios of 0.8 to 1.2 over the sweep, and VCMI from 0.27 to 0.43 V, both at 1 uA and over the sweep. The cell starts at every corner. VCMI is the VGS of one diode, so it follows IBIAS and fails its limit over the sweep at every corner. At fast_hot_low the ratios rise at the low end of the sweep.

5. Known misses
===============

With XMSU removed (tests/cases/bias_no_startup.patch) the cell still starts at every corner, because the ramps lift VCN before the loop can hold at zero. The start-up device is therefore not proven by a failing copy, and the case is listed in tests/misses with the VCMI and fast_hot_low rows.
