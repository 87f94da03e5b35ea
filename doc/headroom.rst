.. ----------------------------------------------------------------------
.. headroom.rst: datasheet of the EKV headroom procs and tables
.. ----------------------------------------------------------------------

===========================
Headroom rule and tables
===========================

1. Design
=========

Cascodes are sized by the charge-based saturation voltage of the EKV
model. A device is taken as saturated when the reverse current is a
fraction alpha of the forward current, and v_dssat(IC, alpha) is the
drain-source voltage, in units of U_T, at which that holds. The rule sets
alpha to epsilon = exp(-4) = 1.832 %, the value that weak inversion
reaches at 4 U_T, and a cascode at that point has a common-gate gain of
A = exp(4) = 54.60 in the model. The procs in lib/headroom give
v_dssat, its approximation sqrt(4 IC + 1) + 3, U_T at a temperature, the
locked corners, and the width of a device for a current, an IC and a
length.

Sizing reads I_spec,sq and the slope factor n from a generated table of
each device at each length of the unit family and at each locked corner.
Gain budgets read the model's own gms/gds at the rule's VDS from a second
generated table, because the model falls far short of A.

2. I_spec,sq table
==================

lib/headroom/ispec_sweep.tcl sweeps the gate of a W = 1 um device with
VDS = 0.6 V (VSD for the pmos) and writes lib/headroom/ispec_table.tcl. The weak-inversion
plateau of gm/I_D gives n, and the current at which gm/I_D has fallen to
(sqrt 5 - 1) / 2 = 0.618 of the plateau is IC = 1. The table below gives
the tt figures of the committed table, made by `make ispec` and checked
against a fresh run by every `make check`.

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - I_spec,sq (nA)
     - n
   * - sg13_lv_nmos
     - 0.5
     - 701.8
     - 1.246
   * - sg13_lv_nmos
     - 2
     - 770.4
     - 1.220
   * - sg13_lv_pmos
     - 0.5
     - 245.2
     - 1.259
   * - sg13_lv_pmos
     - 2
     - 232.6
     - 1.213

The figures were compared with two other methods at tt. A source sweep
at a fixed gate 0.5 V from the source rail, where gms U_T / I_F has no
slope factor in it, puts the table 16.3 % and 16.7 % above its figure for
sg13_lv_nmos (L = 0.5 and 2 um) and 14.7 % above for sg13_lv_pmos at
both lengths. The gate sweep reads high because n falls with the gate
voltage, so gm/I_D drops more slowly than the EKV form with a fixed n and
reaches 0.618 of the plateau at a higher current. The peak slope of
sqrt(I_D) against VG reads lower again, and the table lies 37.9 % and
39.8 % above it for sg13_lv_pmos (L = 2 and 1 um). The tests are listed
in section 4.

3. Headroom study
=================

benches/headroom_study.tcl sets the gate of sg13_lv_nmos for IC 0.1, 1
and 10 at L = 0.5 and 2 um and at every locked corner, and measures the
literal VDS (where I_D reaches 1 - epsilon of the line fitted over the
upper half of a drain sweep), the charge-based VDS (where alpha = I_R /
I_F falls to epsilon) and gms/gds at the rule's VDS. `make check` prints
the full table, and the report Headroom study, sg13_lv_nmos, keeps it with the run that
made it (`make headroom` on commit ee194f3). The table below gives the
tt rows of that run.

.. list-table::
   :header-rows: 1

   * - L (um)
     - IC
     - Literal VDS (V)
     - Charge-based VDS (V)
     - Rule (V)
     - Charge-based error
     - gms/gds
   * - 0.5
     - 0.1
     - 0.5363
     - 0.1147
     - 0.1059
     - +8.3 %
     - 17.3
   * - 0.5
     - 1
     - 0.5150
     - 0.1330
     - 0.1225
     - +8.5 %
     - 16.0
   * - 0.5
     - 10
     - 0.4514
     - 0.2250
     - 0.2050
     - +9.8 %
     - 11.6
   * - 2
     - 0.1
     - 0.5065
     - 0.1122
     - 0.1059
     - +6.0 %
     - 24.5
   * - 2
     - 1
     - 0.4762
     - 0.1304
     - 0.1225
     - +6.5 %
     - 22.5
   * - 2
     - 10
     - 0.3933
     - 0.2207
     - 0.2050
     - +7.7 %
     - 15.1

The literal VDS is set by drain-induced barrier lowering and lies 24 %
to 632 % above the rule over all 30 cases, so it is not used for sizing.
The charge-based VDS lies 4.2 % to 13.1 % above the rule, because the
model's weak-inversion source slope gms U_T / I_F is 0.938 (L = 0.5 um)
and 0.960 (L = 2 um) at tt, not 1. Headroom budgets must carry up to
13 % over the rule. The model's gms/gds ranges from 10.6 to 27.4 against
A = 54.60, and headroom::model_gain returns it, interpolated in ln(IC),
for gain budgets.

4. Tests
========

The tests below cover the procs, the tables and the study. Failing cases
stay in the suite and are listed in tests/misses.

.. list-table::
   :header-rows: 1

   * - File
     - Covers
   * - tests/test_headroom.tcl
     - rule values, sizing, corners, both tables and their generator, bad
       inputs; the approximation misses at IC 1 and 100 are listed
   * - tests/test_study.tcl
     - the study's searches (first crossing of a double crossing, no
       crossing, garbled sweeps), alpha within a factor of 2 of 1.832 %
       at 4 U_T, gms/gds against the operating point, n against 1 +
       gmb/gm, and I_spec,sq against the source-sweep method within 25 %
   * - tests/test_ispec_second.tcl
     - I_spec,sq against the square-law slope within 35 %; both pmos
       cases are listed misses
