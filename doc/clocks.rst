.. ----------------------------------------------------------------------
.. clocks.rst: datasheet of the clock generator
.. ----------------------------------------------------------------------

===============
Clock generator
===============

1. Design
=========

The clocks cell turns CLK (2.56 MHz, rail to rail) into the two non-overlapping phases PHI1 and PHI2 and their delayed copies PHI1D and PHI2D, which the integrators use for bottom-plate sampling. PHI1 is high while CLK is high and PHI2 while CLK is low. No complements are given, because the ota derives its own from PHI1 and PHI2.

Two NOR gates are cross-coupled through the delayed phases. The NOR of phase 1 takes the inverted clock and PHI2D, the NOR of phase 2 takes CLK and PHI1D. Each NOR output passes a delay inverter and a buffer to its early phase, and the early phase passes a second delay inverter and buffer to its delayed phase. A phase therefore rises only after the delayed phase of the other has fallen. The gap between the fall of one early phase and the rise of the other is the delay of one inverter pair, one NOR and one more pair, and each delayed phase falls one pair after its early phase.

The delay inverters are long devices (W = 0.3 um, L = 2 um), so that the delays are set without a longer chain. The buffers drive the phase lines with two fingers of 1/0.13 um on each side. The cell has 26 devices in the schematic. With 100 fF on each phase it draws 1.693 uA at tt, of which the four loads take 1.23 uA (bench-current in section 6). Sizes come from lib/dsm2/clocks_design.tcl, which writes cells/schematic/clocks_params.spice. The schematic cells/schematic/clocks.sch is typed out from the device table of cells/schematic/clocks_schematic.tcl.

2. Pins
=======

The pins are listed in the table below in the order of the subcircuit.

======  =========  ====================================================
Pin     Direction  Use
======  =========  ====================================================
CLK     input      sampling clock, 2.56 MHz, rail to rail
PHI1    output     early phase 1, high while CLK is high
PHI2    output     early phase 2, high while CLK is low
PHI1D   output     delayed phase 1, falls after PHI1
PHI2D   output     delayed phase 2, falls after PHI2
VDD     supply     1.08 V to 1.32 V
VSS     supply     ground
======  =========  ====================================================

3. Sizes
========

The sizes below were printed by ``tclsh lib/dsm2/clocks_design.tcl`` on commit 4e9d288. Each role is drawn by one leaf gate of cells/leaf/gates, and W is the total over the fingers.

=====  ============  ======  ======  ==  =====  ==============
Role   Device        W (um)  L (um)  ng  Count  Leaf gate
=====  ============  ======  ======  ==  =====  ==============
BN     sg13_lv_nmos  2.00    0.13    2   5      gs_clock_inv
BP     sg13_lv_pmos  2.00    0.13    2   5      gs_clock_inv
NN     sg13_lv_nmos  0.50    0.13    1   4      gs_clock_nor2
NP     sg13_lv_pmos  2.00    0.13    1   4      gs_clock_nor2
DN     sg13_lv_nmos  0.30    2.00    1   4      gs_clock_delay
DP     sg13_lv_pmos  0.30    2.00    1   4      gs_clock_delay
=====  ============  ======  ======  ==  =====  ==============

The input inverter and the four buffers use gs_clock_inv.

4. Layout
=========

lib/dsm2/clocks_layout.tcl places the eleven gates in one row in the order of the schematic. Each gate is 5.7 um high, with a substrate tie and the VSS rail at its foot and an N-well tie and the VDD rail at its head, so the rails and wells join by abutment. Every gate pin is a Metal1 pad at one height. A via and a Metal2 riser take each pad up to a Metal3 track of its net, and the tracks are packed left to right so that nets whose pins do not overlap share a row. CLK and the four phases are labelled on their tracks and VDD and VSS on their rails. A substrate guard ring surrounds the row and is joined to the VSS rail by a via stack.

``signoff run signoff/dsm2.toml --only drc,lvs,pex`` on commit 4e9d288 passed all three checks for the cell and gave the figures below.

==========  ===============
Figure      Value
==========  ===============
Size        26.88 x 8.77 um
area_um2    235.74
==========  ===============

Each gate is clean in Magic's full DRC and in the kit's KLayout deck, and extracts to the devices of its roles (tests/test_clocks.tcl, section 6). The kit's KLayout LVS deck, which ``make kit-lvs`` then ran on the tiles only, matched the cell in strict port mode in one run outside make on the same commit (Clock generator, crossings and corners). ``make kit-lvs`` on commit a0b1d44, which runs the deck on every modulator cell, matched it again (26 devices). On the same commit rules/lu_b.py, which ``make rules`` runs on the cell, gave PASS with a worst LU.b distance of 1.350 um, and rules/wide_metal.py found no wide line to measure.

5. Timing
=========

The bench benches/clocks.sp drives CLK with 0.5 ns edges, loads each phase with 100 fF and runs six periods from the operating point. benches/clocks_post.tcl reads the four phases and prints the three figures below. A switch is taken as open while its phase is below 10 % of the supply and as closed while it is above 90 %.

==============  ==========================================================================
Figure          Meaning
==============  ==========================================================================
non_overlap_ns  smallest time from one early phase falling below 10 % to the other rising above 10 %, over both orders and all periods, negative where both are above 10 %
delay_ns        smallest signed time from PHI1 or PHI2 falling below 10 % to its delayed phase falling below 90 %
window_ns       smallest time for which an early phase and its delayed phase are both above 90 %, over both phases and all whole pulses
==============  ==========================================================================

No row of the specification takes these figures. The values that the settling budget needs are given in the table below and checked by clocks_measure::verdict. The switches of a phase settle while the early and the delayed phase are both closed, so window_ns must cover the 170 ns per phase of the settling budget (architecture, section 5.4), which also bounds the gap.

==============  ==========  ==========================================================
Figure          Needed      Reason
==============  ==========  ==========================================================
non_overlap_ns  >= 0 ns     no switch of one phase is closed while one of the other is
non_overlap_ns  <= 25.3 ns  half the 390.6 ns period less the 170 ns settling window
delay_ns        >= 0 ns     the bottom-plate switch is open before the delayed switch starts to open
window_ns       >= 170 ns   the settling time per phase of the budget
==============  ==========  ==========================================================

The figures below were printed on the extracted netlist (parasitics = "rc") by ``signoff sim signoff/dsm2.toml clocks --corner CORNER`` on commit 4e9d288. Each lies inside its needed values.

===========  ==============  ========  =========
Corner       non_overlap_ns  delay_ns  window_ns
===========  ==============  ========  =========
tt           2.465           1.267     190.38
slow_hot     4.099           2.071     187.09
slow_cold    3.117           1.587     189.12
fast_cold    1.601           0.821     192.10
===========  ==============  ========  =========

The bench was also run at the three crossings of the plan on the same commit, with the corners appended to a copy of signoff/dsm2.toml under build/. runs/clocks.md holds those figures. The smallest gap and delay (1.881 and 0.963 ns) are at fast_devices_large_caps and the smallest window (188.22 ns) at slow_devices_small_caps.

6. Verification
===============

tests/test_clocks.tcl checks the measurement on written waveforms, the gates, and the bench on copies of the schematic netlist. The figures below were printed by ``OMP_NUM_THREADS=1 tclsh tests/test_clocks.tcl`` on commit 4e9d288, with PDK_ROOT naming the kits' folder. All 52 cases passed.

==================  =========================================================  ===============================================
Case                Check                                                      Figure
==================  =========================================================  ===============================================
bench-schematic     schematic at tt inside the needed values                   2.356 ns gap, 1.244 ns delay, 190.789 ns window
bench-slow-cold     schematic at slow_cold inside the needed values            2.912 ns gap, 1.525 ns delay, 189.737 ns window
bench-current       supply current at tt, below 10 uA                          1.693 uA
fault-no-interlock  tests/cases/clocks_no_interlock.patch fails the gap only   -1.806 ns gap
fault-no-delay      tests/cases/clocks_no_delay.patch fails the delay only     -1.188 ns delay
fault-long-delay    tests/cases/clocks_long_delay.patch fails the window only  164.159 ns window
hand-stage-delay    fall of a1 after a0 rises, against C V / I within 2x       0.447 ns, estimate 0.334 ns
==================  =========================================================  ===============================================

The hand estimate takes C as the gate oxide of the PHI1 buffer (toxo of 2.24 nm in the model cards) plus its overlap (about 20 nm a side), with the drain-side overlap counted twice, which gives 11.72 fF. I is the mean drain current of the 0.3/2 um delay nmos at VGS = VDD over VDS from VDD to VDD / 2 (21.06 uA from a DC sweep), and V is VDD / 2. The simulated delay is 1.34 times the estimate, because the estimate leaves out the pmos that still conducts during the slow input edge and the junction capacitance of the node.

The written waveforms cover unequal gaps, delays and windows in both orders, one short gap in one period, overlaps (including one at the first edge), figures just past each needed value, and files that are missing, empty, cut short, garbled or without a phase, each of which must fail. The long delay patch draws the second delay inverter of each phase 13 um long, which leaves the gap (21.641 ns) and the delay inside their needed values and fails the window alone.

7. Known limits
===============

The 100 fF load of each phase is an estimate of the switch gates of both integrators and their wiring. The switches cell is not drawn yet, so the bench should be run again with its extracted load. The 10 % and 90 % levels are a conservative stand-in for the thresholds of the switches, which depend on the voltage that each switch passes.

The leaf gates sit in cells/leaf/gates, outside the folder that tests/test_leaf.tcl and the build rule of the Makefile read, so a change to a gate alone does not rebuild the layout, and the gates are checked by tests/test_clocks.tcl in place of tests/test_leaf.tcl. The patches of tests/cases carry the sizes of the netlist in their context lines, so a change of size needs them written again.
