.. ----------------------------------------------------------------------
.. design_review.rst: review findings and the runs that cover them
.. ----------------------------------------------------------------------

=============================
Design review of the plan
=============================

1. Findings of the first review
===============================

The plan was reviewed once before any design work. Each finding below is
covered by a test or a run of this project, named in the last column.
Where the part that the finding concerns does not exist yet, the column
reads "not yet written" and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R1
     - OTA gain short at slow_hot: an unboosted folded cascode of sg13_lv_nmos reaches 44 to 49 dB against the 50 dB row.
     - high
     - Gain-boosted NMOS cascodes, with L = 5 um folding sources and L = 2 um cascodes as the fallback. Gain budget with the model's gm/gds.
     - ota_dc runs the ota (the L = 5 um fallback, without boosters) with the bias cell in the int1 configuration at the four corners in `signoff run signoff/dsm2.toml`, on the lean extractions of both cells: 51.05 dB at slow_hot, 56.57 at tt, 58.89 at slow_cold and 61.05 at fast_cold in `signoff run signoff/dsm2.toml` on commit 390414f, with the lean extractions of R27 and the ota and bias drawn by the library's tile procs; tests/test_ota.tcl compares the slow_hot gain of the schematic with gm1 R_out from the operating point and fails copies with shorted cascodes, and tests/test_ota_extracted.tcl compares the extracted gain with the schematic gain at tt. The boosters are not drawn.
   * - R2
     - The headroom check is dominated by DIBL: the literal VDS at (1 - epsilon) of a fitted line lands near 0.5 V at every IC, and the model's gms/gds at 4 U_T is about 23, not 54.6.
     - medium
     - Print the literal and the charge-based VDS, and the model's gain beside 54.60, and use that gain in budgets.
     - The headroom study table printed by `make check` (benches/headroom_study.tcl, and the report Headroom study, sg13_lv_nmos); the alpha test sim-alpha-4ut in tests/test_study.tcl (2.32 % at 4 U_T, 1.27 times 1.832 %); the model's gain in lib/headroom/gain_table.tcl, read by headroom::model_gain. No gain budget exists yet to take it.
   * - R3
     - The bias_ratio fault is caught only in a narrow window of patch depth.
     - high
     - Patch depth of 1 U_T or less at every corner, booster reference from the series-ratio node; a miss stays listed.
     - The [[fault]] bias_ratio of signoff/dsm2.toml (tests/faults/bias_ratio.patch) draws the lower device of the NMOS series-ratio stack with a hundred times its fingers and the upper one with about a tenth, which puts VREFB at 6 to 10 mV, below 1 U_T, at all four corners, and ota_dc at 35.8 to 43.7 dB on the extracted bias (OTA schematic studies, section 2). `signoff run signoff/dsm2.toml` on commit 74855a2 caught it on the lean extractions of both cells, with spec:ota_gain at 34.4 to 43.5 dB.
   * - R4
     - ota_dc without the bias cell cannot see the bias patch or the bias tracking over corners.
     - medium
     - ota_dc instantiates bias and ota, fed with IBIAS = 1 uA.
     - benches/ota_dc.sp instantiates bias and ota, fed by IBIAS = 1 uA; with the bias cell the ota_swing row is missed at slow_hot (0.877 Vpp with the whole-finger bias, pending; the attempts are in Bias cell, section 7), and ota_dc at fast_hot_low misses both rows (OTA schematic studies, section 3). The bias_ratio fault reaches the gain row through the bias cell (R3).
   * - R5
     - An open-loop ramp reads the gain 2.6 dB low.
     - medium
     - Closed-loop measurement in the int1 configuration with about 20 charge packets.
     - ota_dc reads the gain from charge packets in closed loop, once a period (benches/ota_dc.sp, benches/ota_measure.tcl). The run against a 10 ms open-loop ramp (benches/ota_ramp.sp, tests/test_ota_ramp.tcl) misses the 0.5 dB agreement: the ramp reads 7.7 dB lower at tt and 6.2 dB lower at slow_hot, because the switched-capacitor CMFB loads each output with about 4 MOhm in open loop only; a copy with ten times smaller CMFB capacitors closes all but 1.4 dB (OTA schematic studies, section 1). The miss is kept.
   * - R6
     - record_gap fails a correct design, because the record has no device noise and 4096-point records scatter.
     - high
     - record is a command bench compared with the median of 16 noiseless loop runs.
     - not yet written (noisy against noiseless loop test, 32-record p95 test, record at tt)
   * - R7
     - CI runs over time with a full-size modulator.
     - high
     - Lean modulator, record at tt in CI, Monte Carlo sample within 40 core-seconds, compute budget in runs/.
     - not yet written (timed record, CI wall time on 8 and 2 cores)
   * - R8
     - Transmission-gate settling at slow_cold: a gate sized for slow_hot leaves 2.2 time constants.
     - medium
     - slow_cold is a locked corner, switches sized for 10 time constants there, row int1_settling.
     - slow_cold is one of the five corners of every tile bench in signoff/tiles.toml; the settle bench is not yet written
   * - R9
     - The combined yield hides failures, and one voided sample fails the whole row.
     - medium
     - Separate yield rows and exact pending keys.
     - Exact pending keys are used (dsm2:spec:ROW in signoff/pending); the OTA-length patch test is not yet written
   * - R10
     - Verilog-A events do nothing through OSDI.
     - medium
     - Every state on an internal electrical node.
     - not yet written (mean output test at 0.3 of full scale)
   * - R11
     - Area budget low for the capacitor arrays.
     - low
     - About 52000 um2 in all, under the 80000 um2 row.
     - The capacitor arrays of the tiles take 1436.3 um2 (caps_2x2) and 3026.9 um2 (caps_4x4) as signoff reports them (Capacitor array tiles, section 4); the area row of the modulator is not yet written.

2. Cases of the second review
=============================

A second reading of the plan raised the four cases below. None of the
parts that they concern is built yet, so none could be simulated. Each
case holds for the plan as written, and its rule is carried in the
reason of the pending row of the part that must meet it.

.. list-table::
   :header-rows: 1
   :widths: 5 45 30 20

   * - No.
     - Case
     - Rule for the part
     - Pending row
   * - C1
     - No bench measures OTA noise, so the loop can only use the kT/C budget. Flicker noise of the input pair and folding sources can put the true SNDR below 68 dB while sndr, yield_sndr and record_gap all pass.
     - A noise bench on the extracted ota with its bias, at every corner, with thermal and flicker noise of all devices, feeds the loop in place of the budget figure.
     - todo:dsm2:bench:loop
   * - C2
     - The record's tone and level are open. With the tone at bin 7 the third harmonic falls at bin 21, outside the band, so switch distortion of -60 dBc goes unseen.
     - The record's tone is at bin 5, so that its third harmonic falls at bin 15 inside the band, and its amplitude is the loop's peak-SNDR input.
     - todo:dsm2:bench:record
   * - C3
     - The release records at slow_hot, slow_cold and fast_cold have no pass limit, so a switch that settles to only 4 time constants at slow_cold does not stop a release.
     - A release is refused unless the record's gap is at most 3 dB at all four corners.
     - todo:dsm2:record_corners
   * - C4
     - No pin or block supplies the 0.35 V OTA input common mode, so the only net at the top level would be VCM at VDD / 2.
     - The bias cell has a 0.35 V output, int1 and int2 take it as a port, and ota_dc and settle take it from the bias cell, not from an ideal source.
     - todo:dsm2:cell:int1, todo:dsm2:cell:int2 (the bias cell and its VCMI pin are drawn, Bias cell, section 6)

3. Findings of the later reviews
================================

Later reviews of the first tiles, of the work queue, of an OTA schematic
probe and of the kit's LVS deck raised the findings below. The last
column names what covers each one in this project, and reads "not yet
written" where the part or test does not exist.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R12
     - A 4096-point record cannot be held within 3 dB of a noiseless reference: in an independent ideal loop 24 % of records exceed 3 dB.
     - high
     - Seeded input-referred noise in the record and in the 16 reference loop runs; the false-fail rate over at least 64 loop records is printed.
     - not yet written (gap routine test on 64 noisy loop records; record bench at tt)
   * - R13
     - Idle tones of the plain loop reach -80.7 dBFS against the -90 dBFS stretch row.
     - low (stretch)
     - The loop study weighs a seeded quantiser dither against its SNDR cost.
     - not yet written (loop bench idle_tone_dbfs with and without dither)
   * - R14
     - OTA noise decides the sndr row: 110 uV rms in band alone gives 67.9 dB.
     - high
     - Noise budget of 40 uV rms in band for the int1 OTA, from a noise bench on bias and ota at every corner, fed to the loop.
     - benches/ota_noise.sp reads the input-referred noise of bias and ota on the schematic, thermal and flicker, 10 Hz to 10 kHz: 11.7 to 17.1 uV rms at the five locked corners against the 40 uV budget (Folded-cascode OTA, section 6), with the output common mode held by bench sources, so the output stage runs below its design current and its noise is left out; tests/test_ota_noise.tcl compares it with a hand estimate, whose flicker term comes from the simulated density at 10 Hz, and with a second simulation of one input device alone at half the tail current (within a factor of 2 each), and fails a copy with a 10x smaller input pair. The loop that takes the figure is not yet written.
   * - R15
     - The mirror compliance row cannot fail a broken cascode: shorted cascodes read 1.02 and narrow ones 0.84, both within 1.25.
     - high
     - Locked rows mirror_early_2x2 and mirror_early_4x4, at least 20 V; the hand test points at the rule's compliance.
     - Rows mirror_early_2x2 and mirror_early_4x4 in `signoff run signoff/tiles.toml`, met at the five corners (23.5 to 36.6 V on the RC extraction, Tile sign-off, cascode mirrors, section 5); tests/test_early_cases.tcl reads 3.5 V with shorted cascodes and 6.8 V with 0.5 um cascodes on copies of the 2x2 netlist; tests/compliance_hand.tcl compares early_v at tt with a two-device estimate.
   * - R16
     - Mirror mismatch is not simulated: 40 samples give a signed ratio sigma of 2.44 % (2x2) and 1.20 % (4x4).
     - medium
     - Locked sigma rows for mirrors and capacitor arrays with 40 samples.
     - Rows mirror_sigma_2x2 and mirror_sigma_4x4, 40 fixed-seed samples at tt in `signoff run`, met at 2.48 % and 1.07 % against a Pelgrom estimate of 2.42 % and 1.21 % (Cascode mirror tiles, section 6). Rows cap_sigma_2x2 and cap_sigma_4x4, 40 samples at tt, met at 0.146 % and 0.090 % against an estimate of 0.20 % and 0.10 % (Capacitor array tiles, section 4).
   * - R17
     - Tile sizing is fixed by one unit geometry, and the input cascode leaves saturation at slow_hot and fast_hot_low.
     - high
     - Unit family and sizing from the block's current, ratio and length; the cascode saturation inequality asserted at every corner with that corner's I_spec,sq; fast_hot_low locked.
     - The unit family of eight more nmos and pmos units (tests/test_leaf.tcl); tiles::mirror_sizing from a design point of current, ratio and lengths, refused unless every device keeps its v_dssat at each of the five corners (tests/test_sizing.tcl, with a design point that fails at fast_hot_low alone); a follower input branch that keeps the input cascode saturated at slow_hot and fast_hot_low; tile rows met at fast_hot_low.
   * - R18
     - Common centroid is never checked: swapping two source units leaves LVS, the tests and sign-off green.
     - high
     - The project rule check computes each matched device's centroid per array from the built layout.
     - rules/tile_check.py, run by `make rules` in `make check` on every built tile, groups the placed units of each array by the net of their drain (or top plate) stub and fails an array whose groups' centroids lie more than 5 nm apart; tests/test_tile_check.tcl fails copies of both mirrors built with two source units swapped (3.0 um apart at 2x2, 0.75 um at 4x4), and centroid offsets of 6 nm in both directions. `make rules` also runs it on the matched group tiles of the ota, the comparator and the bias, whose two groups pass it since their mirrors are drawn by tiles::mirror_arrays (Bias cell, section 6).
   * - R19
     - `make KIT=nokit all` exits 0 and writes layouts in technology minimum.
     - medium
     - make stops on a failed kit lookup, the build checks the technology of every cell, and a test builds with nokit and expects failure.
     - tests/test_kit.tcl runs `make KIT=nokit all` in a copy and expects failure, and checks that a build in another technology fails and leaves no layout; build.tcl checks the technology of every written tile.
   * - R20
     - No tile can draw the OTA's folding or output stage, so boosters act on common mode only.
     - high
     - A cascode_sources tile, nmos and pmos, with the source gates as one port and a cascode gate per branch.
     - tiles::cascode_sources draws nmos and pmos source tiles at 2x2 and 4x4, plain and ringed, signed off for drc, lvs and pex; their benches give early_v and the branch mismatch at five corners (Cascode mirror tiles, section 8, from `make sources`). The ota draws its folding and output stages with the grid form of the same proc, with X1 and X2 as ports for the folding nodes (Cascode mirror tiles, section 9, and Folded-cascode OTA, section 7), and ota_dc runs on its extracted netlist (section 8).
   * - R21
     - The lock defined record_gap against noiseless loop runs while R12 puts seeded noise into both.
     - high
     - The locked text names the noisy reference; limit and length unchanged.
     - not yet written (record bench)
   * - R22
     - Feeding the mirror benches from the modulator's bias cell moves the tile off the operating point of its rows.
     - medium
     - The tile benches take their cascode gate from a replica device sized by the tile's own sizing.
     - The mirror benches take VCASC from a diode-connected 5 um replica sized by tiles::mirror_sizing (benches/mirror_2x2.sp, benches/mirror_4x4.sp); bench-2x2 and bench-4x4 in tests/test_tiles.tcl check the deck against the sizing.
   * - R23
     - The rule check would fail the landed mirrors, which have row-end dummies but no dummy rows.
     - medium
     - A dummy at each row end and a dummy row above and below every transistor array; the mirror gains its rows.
     - Both mirror arrays, the pair arrays and the capacitor arrays have a dummy at each row end and a dummy row below and above (netlist-dummy-rows tests in tests/test_tiles.tcl and the pattern tests of tests/test_pair.tcl); rules/tile_check.py checks this on every built tile, and tests/test_tile_check.tcl fails copies built without the mirror's dummy row above its source array, without a row-end dummy, and without the top dummy row of a capacitor array.
   * - R24
     - The I_spec,sq table held L = 0.5, 1 and 2 um at tt only.
     - medium
     - The table covers every length of the unit family and all five tile corners.
     - The I_spec,sq table holds L = 0.5, 1, 2 and 5 um at all five corners for both devices (ispec-table-rows in tests/test_headroom.tcl, and a fresh run compared by `make headroom`); the sizing is checked at the five corners in tests/test_sizing.tcl.
   * - R25
     - The unboosted OTA gains of R1 were 1 to 3 dB optimistic, and compensated boosters leave a slow doublet.
     - high
     - Tail 12 uA and 4 uA per output branch; boosters judged by settling in the int1 configuration; a 40/1 um input pair.
     - The ota takes the plan's fallback without boosters (Folded-cascode OTA, section 1) and keeps a 12 uA tail and 4 uA output branches; its design script prints 3.19 uV rms of thermal noise. The settle bench and a booster step-response bench are not yet written.
   * - R26
     - The kit's KLayout LVS deck fails on the landed mirror: no circuit from the X-form netlist, leaf labels as extra pins, dummies without extracted counterparts.
     - high
     - `make check` runs the kit's KLayout LVS deck on every tile and block in strict port mode, with the reader's netlist form, no leaf labels and dummies alike in both views.
     - `make kit-lvs` in `make check` runs the kit's deck in strict port mode on every built tile (checks/kit_lvs.tcl); the tiles write the .cdl form and GDS beside the simulation netlist, the leaf cells carry no labels, and the dummies are in neither the .cdl netlist nor the deck's simplified extraction. tests/test_kit_lvs.tcl runs the deck on both tiles and on a copy built with tests/faults/mirror_output_open.patch, which fails it, and checks recorded runs, a missing GDS or netlist and output cut before the summary. The same target runs the deck on every laid-out modulator cell against its schematic in the .cdl form (lib/dsm2/cdl.tcl), and the ota passes it (Folded-cascode OTA, section 7). A tile's port labels become pins of the cell that places it, so the comparator erases those of its pair tile. tests/test_dsm2_kit_lvs.tcl runs the deck on the comparator, which passes, and on a copy built with tests/cases/comparator_pair_labels.patch, which keeps the labels and fails (StrongARM comparator, section 6).
   * - R27
     - The tiles extract C only, while Magic RC extraction is to be simulated.
     - medium
     - parasitics = "rc" on every cell of both configurations; the compute budget is measured with it.
     - Both configurations set parasitics = "rc" for every cell; the eight mirror rows hold on the RC extraction (Tile sign-off, cascode mirrors, section 5). The bias and the ota are the exceptions, so the fix is not met for them: ota_dc on their RC extractions (one device a unit finger, 10469 resistors in the ota) outran the 30-minute time-out, so signoff simulates their C extractions with the fingers merged, and wire resistance is missing from their figures (pending row todo:dsm2:compute_budget; Folded-cascode OTA, section 8; Bias cell, section 6). The first entries of the compute budget are in runs/ (Compute budget, first entries); the modulator's entry is not yet measured.
   * - R28
     - The bias cell's replica diode that sets the folding current sits at VDS = VGS (67 mV at fast_hot_low), so the OTA's currents run 25 % high, the CMFB settles with the output common mode 29 mV low, and both OTA rows miss at fast_hot_low; VCN also holds the folding sources 33 mV above the 4 U_T point.
     - high
     - Every current-setting replica at the drain voltage of the device it copies; VCN from simulated VGS and v_dssat; fast_hot_low a locked corner of dsm2.
     - IBIAS feeds a cascoded VBN replica, every NMOS sink copies it under a cascode at VCN, and the VBP replica is cascoded at VCP (Bias cell, section 1); the tail diode stays bare, for the reason given there. ota_dc prints cm_error_mv, held at 15 mV by the project's row ota_cm_error, and on the lean extractions reads 0.008 to 4.553 mV with ota_gain and ota_swing met at all five corners (51.952 dB and 0.9594 Vpp at slow_hot, 52.996 dB and 0.9678 Vpp at fast_hot_low; Bias cell, section 6). tests/test_bias.tcl holds the simulated folding margin over the model's vdss at every corner and compares it with a calculation from the operating point at slow_hot; tests/test_ota.tcl fails a copy with a VBP sink drawn short on cm_error_mv. The bare-diode case does not move the common mode, because the sinks follow the replica, and is a listed miss. The attempts are in runs/ (Bias replicas and the output common mode).
   * - R30
     - The pending row that blamed the sign-off command for the unsimulated RC extraction was wrong: with KLU and reltol 1e-4 the whole ota_dc on the RC extractions took 11.2 core-minutes at tt; at that tolerance the operating point can land on a second solution with both outputs near 0 V.
     - high
     - KLU for every simulation, the command's RC extraction for every cell but the top cell, a pinned operating point, and the 'tool:' prefix dropped.
     - signoff/dsm2.toml sets KLU in its [spice] table; the noise and comparator decks select the sparse solver again, because ngspice 45 refuses a noise analysis under KLU and the comparator's searches cost ten times as much (OTA bench tolerance and operating point, section 6). ota_dc runs at reltol 1e-4 with phi2 held with phi1 until 2 ns, which pins the operating point where .nodeset lines did not, and agrees with reltol 1e-6 within 0.004 dB and 3.4 mVpp on the lean extractions and the schematics (same report, sections 2 and 3). On the earlier cells of commit f83192b the RC extractions ran under KLU (56.572 dB and 1.3192 Vpp at tt). On the new bias cell they do not: the operating point or the first time step fails under KLU at every corner, and the sparse solver needs about 50 core-minutes a corner, so signoff still simulates the lean extractions and the pending row todo:dsm2:compute_budget holds the miss, without a 'tool:' prefix; the row todo:dsm2:rc_netlist is gone (Folded-cascode OTA, section 8).
   * - R31
     - The comparator's threshold depends on the previous decision.
     - medium
     - offset_mv the mean of both searches; hysteresis_mv a figure.
     - Not yet written; the datasheet calls offset_mv the threshold after a 0 (StrongARM comparator, section 5).
   * - R40
     - Lowering VCN by the full 33 mV of R28 cuts the folding source's output resistance, an estimated 2.6 to 3.8 dB of gain.
     - high
     - The swing comes first from the common-mode fix; VCN is placed where both rows hold with margin.
     - With the common mode fixed, VCN was moved by an ideal source from 0 to -30 mV: the gain fell by 0.34 dB at slow_hot and 0.74 dB at fast_hot_low, far less than the estimate, while the swing rose by 83 and 78 mVpp (Bias replicas and the output common mode, section 4). The stack was sized for about 20 mV less VCN, which leaves 1.95 dB and 59 mVpp of margin at slow_hot and 3.0 dB and 68 mVpp at fast_hot_low on the lean extractions.
