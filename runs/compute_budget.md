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
