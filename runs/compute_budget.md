# Compute budget, first entries

These are the first entries of the compute budget: the cost of one clock period of the int1 configuration's transient, the ota_dc deck, on the extracted ota with its bias cell from the schematic, at tt on one core. The plan allows 0.45 core-seconds a period for the whole extracted modulator, which is not built yet.

## 1. Runs

Each deck is the deck that `signoff sim signoff/dsm2.toml ota_dc --corner tt` wrote on commit 6daf54e (build/signoff/ota_ext_dc_tt/spec/ota_dc/tt/run.sp, with signoff's .spiceinit), with its stop time changed to 0.01, 2 or 43 clock periods and its ota netlist swapped for the one named below. Each ran alone under `/usr/bin/time` with `OMP_NUM_THREADS=1 ngspice -b run.sp`, at most two at a time, on the layout of 6daf54e and, for the lean netlist, lib/dsm2/merge_fingers.tcl of 08897ec. The deck's own tolerances were kept (reltol 1e-6, vntol 1e-10, abstol 1e-15, gear).

The netlists are listed below. The bias cell adds 19 PSP devices to each.

| Netlist | Written by | PSP devices of the ota | Resistors | Capacitors |
|---|---|---|---|---|
| rc | `signoff extract signoff/dsm2.toml ota` with parasitics = "rc", before 08897ec | 855, 356 of them dummies | 10469 | 777 and 36 MIM units |
| c | `signoff extract signoff/extract_c.toml ota`, parasitics = "c" | 855, 356 of them dummies | 0 | 199 and 36 MIM units |
| lean | the c netlist through lib/dsm2/merge_fingers.tcl (build/dsm2/ota_lean.spice) | 31 | 0 | 199 and 16 MIM units |

## 2. Cost

A period's cost is the user time of a run past the operating point, over the periods it ran, and the cost per device divides it by the PSP devices of ota and bias together. The rc and c figures cover the first two periods, which lie in the reset phase; the lean figure covers all 43 periods of the deck.

| Netlist | Operating point (s) | Run (s) | Periods | Per period (core-s) | Per device and period (ms) |
|---|---|---|---|---|---|
| rc | 118.97 | 272.79 | 2 | 76.9 | 88.0 |
| c | 239.70 | 374.60 | 2 | 67.5 | 77.2 |
| lean | 2.92 | 46.07 | 43 | 1.00 | 20.1 |

Full runs of the deck on the rc netlist at tt and at slow_hot were stopped by signoff's 30-minute time-out on commit 6daf54e. A second pair, with a 90-minute time-out, was stopped at 2961 core-seconds (tt) and about 2360 (slow_hot) to free the cores, and none of the four finished. At 76.9 core-seconds a period, the 43 periods come to about 56 core-minutes. The schematic runs the same deck in 50 to 60 core-seconds.

## 3. Against the plan

The ota of int1 alone on the lean netlist costs 1.00 core-second a period, 2.2 times the 0.45 core-seconds that the plan gives the whole modulator, and on the rc netlist 171 times. The review's figure of 2.8 ms per PSP device and period was taken at reltol 1e-3, while this deck runs at 1e-6, so the two are not directly comparable. The record's deck has not been written. The record and the loop samples will need the merged form, or an extraction that merges parallel devices, to come near the budget.

## 4. The cascoded bias and the RC netlists

The entries below were measured on the bias of the cascoded replicas (commit d4596c4) and the ota of commit e42efb1, with ota_dc of commit df35923 on (reltol 1e-4, KLU from signoff/dsm2.toml, the operating point held, six reset periods, 37 periods in all). Core-seconds are the user time of the signoff command, on a machine of 8 cores.

| Item | Netlist | Cost | Run |
|---|---|---|---|
| ota_dc and noise, five corners each | lean extractions | 68 core-seconds for the ten runs | `signoff sim signoff/dsm2.toml ota_dc noise --samples 0 -j 6` on 0674eae |
| ota_dc, one corner | lean extractions | 8.5 to 11.5 core-seconds | OTA bench tolerance and operating point, section 4 (cells of df35923) |
| ota_dc, 40 mismatch samples at tt and 1.08 V | lean extractions | 517 core-seconds for 41 runs | Monte Carlo preview of the ota, section 3 |
| bias_ratio fault, five corners with its rebuild | lean extractions | 27.5 s wall | `signoff run signoff/dsm2.toml -j 6` on a tree equal to 0674eae |
| `signoff run signoff/dsm2.toml` whole | lean extractions | 7 min 11 s wall, 33 core-minutes | the same run; the comparator's 40 samples take most of it |
| ota_dc, three corners | RC netlists of the earlier bias and ota (8d83590, the cells of f83192b), the bench of 8d83590 with its reltol set to 1e-4, under KLU | 29 core-minutes (tt, slow_hot, fast_hot_low) | `signoff sim` of a copy of signoff/dsm2.toml without its extracted lines, on a tree of 8d83590 with the lock of f83192b |
| `bash .ci/run` whole | as signed off | 16 min 26 s wall, 62 core-minutes of user time (8 cores) | a fresh clone of commit 824793f with an empty HOME, run as CI runs it |
| ota_dc at tt, reltol 1e-6 | the same RC netlists, the bench of f83192b (reltol 1e-6, twelve reset periods), under KLU | no figure: past signoff's 30-minute time-out, 29.3 core-minutes | `signoff sim build/rc.toml ota_dc --corner tt --samples 0` on f83192b, build/rc.toml being signoff/dsm2.toml without its extracted lines and with [spice] options = "klu" |
| ota_dc, five corners | RC netlists of the cascoded bias and the ota of e42efb1, under KLU | no figure: the operating point fails at tt and fast_hot_low, the first time step at slow_hot and slow_cold, and fast_cold ran past 30 minutes | `signoff sim signoff/dsm2.toml ota_dc --samples 0 -j 5` on a tree equal to b45e39c |
| ota_dc at tt | the same RC netlists, sparse solver | 4.4 of 14.45 us in 15.5 core-minutes, about 50 core-minutes a corner | copy of the tt deck of that run with `.option sparse`, stopped |

Against the plan's bottom-up budget (architecture, section 7), ota_dc on the lean extractions costs well under its 3 core-minutes a corner and the bias_ratio fault under its 15, but the plan asks for the RC netlists, on which ota_dc on the earlier cells cost about 10 core-minutes a corner under KLU and on the present cells does not run under KLU. The bias and ota therefore still sign off on their lean extractions (pending row todo:dsm2:compute_budget). The comparison of reltol 1e-6 with 1e-4 on the RC netlists at tt has no figure, because the 1e-6 run did not finish; on the lean extractions and the schematics the two agree within 0.004 dB and 3.4 mVpp (OTA bench tolerance and operating point, section 3). On the RC netlists of the present cells, the tt deck under KLU reached a converged operating point only with `.option rshunt=1e12` (then failed at the first time step) or with pivrel raised to 0.1, which then advanced 2 ns in about 9 core-minutes (with 0.01, 14 ns in 11 core-minutes); neither is a run within budget. These attempts ran as copies of the tt deck outside signoff. Swapping netlists in the same deck puts the fault in the bias's RC netlist: the bias's RC netlist with the ota's lean extraction fails at the first time step as well, the bias's lean extraction with the ota's RC netlist runs, the bias's RC netlist alone with load capacitors runs under KLU, and deleting its 25 resistors above 1 GOhm changes nothing.
