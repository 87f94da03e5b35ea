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
     - not yet written (ota_dc bench on schematic and extracted netlist, hand gm1 R_out test)
   * - R2
     - The headroom check is dominated by DIBL: the literal VDS at (1 - epsilon) of a fitted line lands near 0.5 V at every IC, and the model's gms/gds at 4 U_T is about 23, not 54.6.
     - medium
     - Print the literal and the charge-based VDS, and the model's gain beside 54.60, and use that gain in budgets.
     - not yet written (headroom study table in CI and its alpha test); the headroom procs that the study uses are tested in tests/test_headroom.tcl
   * - R3
     - The bias_ratio fault is caught only in a narrow window of patch depth.
     - high
     - Patch depth of 1 U_T or less at every corner, booster reference from the series-ratio node; a miss stays listed.
     - not yet written ([[fault]] bias_ratio)
   * - R4
     - ota_dc without the bias cell cannot see the bias patch or the bias tracking over corners.
     - medium
     - ota_dc instantiates bias and ota, fed with IBIAS = 1 uA.
     - not yet written ([[fault]] bias_ratio, one slow_hot run)
   * - R5
     - An open-loop ramp reads the gain 2.6 dB low.
     - medium
     - Closed-loop measurement in the int1 configuration with about 20 charge packets.
     - not yet written (run against a 10 ms open-loop ramp)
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
     - slow_cold is one of the four corners of every tile bench in signoff/tiles.toml; the settle bench is not yet written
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
     - not yet written (area row; the tile areas are reported by signoff as CELL.area_um2)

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
     - todo:dsm2:cell:bias
