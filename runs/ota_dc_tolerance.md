# OTA bench tolerance and operating point

Up to commit ff1f41d, ota_dc ran at reltol 1e-6 with the sparse solver of ngspice. signoff/dsm2.toml now runs every simulation of the modulator with KLU, and the bench runs at reltol 1e-4. The runs below show where the operating point of the bench lands, how the operating point is held, that the two tolerances give the same figures, and that six reset periods give the figures of twelve. They ran with signoff and ngspice-45 on one thread a run, at most three runs at a time, on a machine shared with other work (load average 20 to 24 on 8 cores).

## 1. Runs

Every figure comes from the command below, with `--schematic` added for the schematics of the bias and the ota and left out for their lean extractions (build/dsm2/bias_lean.spice and build/dsm2/ota_lean.spice, which `make all` wrote on each commit). PDK_ROOT named the kits' folder.

    OMP_NUM_THREADS=1 signoff sim CONFIG ota_dc --corner tt,slow_hot,slow_cold,fast_cold,fast_hot_low --samples 0 -j 3 --out build/sim_NAME

The decks are listed below. A study deck is a copy of the committed deck under build/study, not committed, with the change named in the table, run through a copy of signoff/dsm2.toml whose ota_dc bench names the copy.

| Deck | Commit | Reltol | Reset periods | Operating point |
|---|---|---|---|---|
| old deck | 578837a, signoff/dsm2.toml | 1e-6 | 12 | not held |
| 1e-4, not held (study) | 578837a, with the .options line at reltol=1e-4 | 1e-4 | 12 | not held |
| 1e-4, nodesets (study) | as above, with `.nodeset v(outp)={vdd / 2} v(outn)={vdd / 2}`, `.nodeset v(xota.cmc)={vdd - 0.3}` and `.nodeset v(sp)={vdd * 0.3} v(sn)={vdd * 0.3}` | 1e-4 | 12 | nodesets |
| held | eaa7301, signoff/dsm2.toml | 1e-4 | 12 | PHI2 held high with PHI1 until 2 ns |
| held at 1e-6 (study) | eaa7301, with the .options line at reltol=1e-6 | 1e-6 | 12 | held |
| short | df35923, signoff/dsm2.toml | 1e-4 | 6 | held |
| four resets (study) | eaa7301, with resets = 4 and tstop = {(resets + 31) * tclk}, and a copy of benches/ota_post.tcl that samples periods 8 to 34 | 1e-4 | 4 | held |

The two study decks that are not held also carry `meas tran vcmo_first find vcmo at=390.625n` after the line that defines vcmo. The output common mode at t = 0 and after the first period (390.625 ns) of every run was also read from the vcmo column of its ota_dc.dat. The CPU times are the user time of ngspice on a copy of each run folder's run.sp and cells.spice, run again with `/usr/bin/time ngspice -b run.sp`, three at a time, because the wall times of the signoff runs follow the machine's load.

## 2. Operating point

At the operating point PHI1 is high and PHI2 low, so the sensing and reset capacitors of the CMFB leave CMC without a DC path. CMC then sits where the leakage of the open switches puts it, and the output common mode follows it. The table below gives the output common mode at t = 0 and after the first period, in V, for each deck that was not held and for the held deck of eaa7301. An entry near 0.03 V is the second solution, with both outputs near ground and CMC 65 to 214 mV above VBP.

| Netlist | Corner | VCM | Old deck | 1e-4, not held | 1e-4, nodesets | Held |
|---|---|---|---|---|---|---|
| lean | tt | 0.60 | 0.724 / 0.681 | 0.726 / 0.682 | 0.726 / 0.682 | 0.596 / 0.583 |
| lean | slow_hot | 0.54 | 0.636 / 0.599 | 0.036 / 0.044 | 0.036 / 0.044 | 0.518 / 0.493 |
| lean | slow_cold | 0.54 | 0.452 / 0.475 | 0.452 / 0.476 | 0.452 / 0.476 | 0.542 / 0.537 |
| lean | fast_cold | 0.66 | 0.024 / 0.038 | 0.633 / 0.645 | 0.673 / 0.672 | 0.659 / 0.652 |
| lean | fast_hot_low | 0.54 | 0.035 / 0.073 | 0.035 / 0.073 | 0.035 / 0.073 | 0.504 / 0.440 |
| schematic | tt | 0.60 | 0.596 / 0.608 | 0.030 / 0.035 | 0.030 / 0.035 | 0.596 / 0.592 |
| schematic | slow_hot | 0.54 | 0.530 / 0.537 | 0.036 / 0.040 | 0.036 / 0.040 | 0.518 / 0.500 |
| schematic | slow_cold | 0.54 | 0.375 / 0.415 | 0.375 / 0.415 | 0.375 / 0.415 | 0.542 / 0.543 |
| schematic | fast_cold | 0.66 | 0.704 / 0.717 | 0.544 / 0.594 | 0.563 / 0.608 | 0.659 / 0.666 |
| schematic | fast_hot_low | 0.54 | 0.035 / 0.061 | 0.035 / 0.061 | 0.035 / 0.061 | 0.504 / 0.447 |

At reltol 1e-4 without the hold, the operating point lands on the second solution at slow_hot and fast_hot_low on the lean extractions and at tt, slow_hot and fast_hot_low on the schematics. The old deck lands there too under KLU, at fast_cold and fast_hot_low on the lean extractions and at fast_hot_low on the schematics. In every run that is not held, the second solution is reached exactly where gmin or source stepping converges (as each run.log reports). Where every DC method fails, ngspice falls back to its transient ramp, which leaves the outputs between 0.37 and 0.73 V, not at VCM. The tolerance and the solver only decide which of the two happens at a corner. On commit ff1f41d, with the sparse solver at 1e-6, the lean extractions did not land on the second solution at any corner (0.45 to 0.87 V at t = 0), and KLU moved swing_vpp by 1.8 mVpp at fast_cold and 1.0 mVpp at fast_hot_low.

The nodesets do not hold the operating point. ngspice releases a nodeset after its first iterations, and the stepping then converges where it would without it. Copies of the 1e-4 deck cut to two periods were also run with nodesets on the outputs alone, on the outputs and CMC, and on all five nodes. Each lands on the second solution at every corner where the deck without nodesets does. The nodesets on the outputs alone also put slow_cold on the schematics there, and those on the outputs and CMC put slow_cold on the schematics and tt on the lean extraction there. At tt on the schematics, nodesets with CMC at 0.8617 V, its value in the old deck's run, land within 0.1 mV of the outputs without them. For this reason the committed deck has no .nodeset lines.

The held deck asserts PHI2 together with PHI1 until 2 ns. The reset capacitors then join CMC to VBP and each output to VCM through the CMFB switches, so the operating point has CMC at VBP and the outputs within 36 mV of VCM at every corner on both netlists. The twelve (now six) reset periods then only settle the CMFB from the intended state.

## 3. Tolerance

The table below compares the old deck at 1e-6 (578837a) with the held deck at 1e-4 (eaa7301). CPU is the user time of one run in seconds.

| Netlist | Corner | gain_db 1e-6 | gain_db 1e-4 | swing_vpp 1e-6 | swing_vpp 1e-4 | cm_error_mv 1e-6 | cm_error_mv 1e-4 | CPU 1e-6 | CPU 1e-4 |
|---|---|---|---|---|---|---|---|---|---|
| lean | tt | 56.565 | 56.566 | 1.3223 | 1.3223 | 20.400 | 20.372 | 47.1 | 11.8 |
| lean | slow_hot | 51.053 | 51.053 | 0.8226 | 0.8222 | 29.639 | 29.687 | 32.0 | 12.1 |
| lean | slow_cold | 58.891 | 58.892 | 1.2469 | 1.2472 | 14.711 | 14.680 | 34.1 | 12.5 |
| lean | fast_cold | 61.045 | 61.046 | 1.7153 | 1.7169 | 17.820 | 17.730 | 33.3 | 13.2 |
| lean | fast_hot_low | 49.649 | 49.649 | 0.7748 | 0.7757 | 52.459 | 52.383 | 28.4 | 11.7 |
| schematic | tt | 56.802 | 56.801 | 1.3706 | 1.3706 | 1.543 | 1.607 | 29.2 | 10.1 |
| schematic | slow_hot | 51.226 | 51.226 | 0.8814 | 0.8815 | 13.575 | 13.634 | 27.1 | 10.5 |
| schematic | slow_cold | 59.084 | 59.084 | 1.2939 | 1.2948 | 0.355 | 0.447 | 31.6 | 10.5 |
| schematic | fast_cold | 61.302 | 61.303 | 1.8077 | 1.8080 | 4.294 | 4.276 | 32.3 | 11.1 |
| schematic | fast_hot_low | 49.929 | 49.933 | 0.8708 | 0.8742 | 29.427 | 28.981 | 28.1 | 10.4 |

The two tolerances agree within 0.004 dB, 3.4 mVpp and 0.45 mV, inside the 0.05 dB and 5 mVpp allowed. The largest differences are at fast_hot_low on the schematics, where the old deck starts from the second solution. The held deck at 1e-6 agrees with the held deck at 1e-4 within 0.002 dB, 0.7 mVpp and 0.15 mV, and the decks that are not held at 1e-4 differ from the held deck by up to 0.005 dB, 4.2 mVpp and 0.50 mV. A run at 1e-4 takes a quarter to two fifths of the CPU time of a run at 1e-6.

## 4. Shorter form

With the operating point held, the reset periods only settle the CMFB from the intended state. The table below compares twelve reset periods (eaa7301) with six (df35923), both held at 1e-4, with 43 and 37 periods in all.

| Netlist | Corner | gain_db 12 | gain_db 6 | swing_vpp 12 | swing_vpp 6 | cm_error_mv 12 | cm_error_mv 6 | CPU 12 | CPU 6 |
|---|---|---|---|---|---|---|---|---|---|
| lean | tt | 56.566 | 56.566 | 1.3223 | 1.3224 | 20.372 | 20.387 | 11.8 | 11.5 |
| lean | slow_hot | 51.053 | 51.053 | 0.8222 | 0.8219 | 29.687 | 29.704 | 12.1 | 10.9 |
| lean | slow_cold | 58.892 | 58.892 | 1.2472 | 1.2473 | 14.680 | 14.685 | 12.5 | 10.9 |
| lean | fast_cold | 61.046 | 61.046 | 1.7169 | 1.7170 | 17.730 | 17.722 | 13.2 | 11.0 |
| lean | fast_hot_low | 49.649 | 49.648 | 0.7757 | 0.7750 | 52.383 | 52.476 | 11.7 | 10.0 |
| schematic | tt | 56.801 | 56.800 | 1.3706 | 1.3706 | 1.607 | 1.684 | 10.1 | 9.0 |
| schematic | slow_hot | 51.226 | 51.225 | 0.8815 | 0.8808 | 13.634 | 13.588 | 10.5 | 9.4 |
| schematic | slow_cold | 59.084 | 59.086 | 1.2948 | 1.2943 | 0.447 | 0.507 | 10.5 | 9.1 |
| schematic | fast_cold | 61.303 | 61.302 | 1.8080 | 1.8080 | 4.276 | 4.378 | 11.1 | 9.1 |
| schematic | fast_hot_low | 49.933 | 49.932 | 0.8742 | 0.8723 | 28.981 | 29.150 | 10.4 | 8.5 |

Six reset periods agree with twelve within 0.002 dB, 1.9 mVpp and 0.17 mV, inside the 0.1 dB, 10 mVpp and 1 mV allowed, so the deck of df35923 resets for six periods and ota_measure.tcl samples periods 10 to 36. On the lean extractions a run of that deck costs 10.0 to 11.5 core-seconds, or 0.27 to 0.31 core-seconds a period with the operating point included, against 1.00 core-second a period at reltol 1e-6 (Compute budget, first entries, section 2). Four reset periods (study deck) also stay inside the allowance, with 0.004 dB, 3.7 mVpp and 0.49 mV, but use half of the 1 mV allowance at fast_hot_low on the schematics (29.469 against 28.981 mV), so they were not taken. The table below gives that run and the held deck at 1e-6.

| Netlist | Corner | gain_db 4 resets | swing_vpp 4 resets | cm_error_mv 4 resets | gain_db held 1e-6 | swing_vpp held 1e-6 | cm_error_mv held 1e-6 |
|---|---|---|---|---|---|---|---|
| lean | tt | 56.566 | 1.3224 | 20.385 | 56.565 | 1.3222 | 20.415 |
| lean | slow_hot | 51.053 | 0.8217 | 29.723 | 51.054 | 0.8223 | 29.666 |
| lean | slow_cold | 58.892 | 1.2474 | 14.671 | 58.892 | 1.2470 | 14.708 |
| lean | fast_cold | 61.046 | 1.7171 | 17.731 | 61.046 | 1.7169 | 17.770 |
| lean | fast_hot_low | 49.647 | 0.7745 | 52.541 | 49.649 | 0.7754 | 52.393 |
| schematic | tt | 56.803 | 1.3704 | 1.561 | 56.802 | 1.3705 | 1.558 |
| schematic | slow_hot | 51.225 | 0.8799 | 13.793 | 51.226 | 0.8812 | 13.609 |
| schematic | slow_cold | 59.085 | 1.2944 | 0.448 | 59.084 | 1.2944 | 0.408 |
| schematic | fast_cold | 61.303 | 1.8077 | 4.333 | 61.302 | 1.8075 | 4.262 |
| schematic | fast_hot_low | 49.929 | 0.8705 | 29.469 | 49.931 | 0.8735 | 29.133 |

## 5. Common-mode row

The row ota_cm_error (ota_dc.cm_error_mv, at most 15 mV) is missed on the lean extractions at tt, slow_hot, fast_cold and fast_hot_low, and on the schematics at fast_hot_low (section 4, six resets), so it stands in signoff/pending. Extraction adds 13 to 23 mV at every corner. That is the size of the common-mode shift that the wiring of the CMFB reset plates to fixed nets gives (Swing lost by extraction, section 3), but no run has separated the two yet.

## 6. KLU on the other benches

The other benches of signoff/dsm2.toml were run at the five corners on the lean extractions with `signoff sim signoff/dsm2.toml noise clocks comparator --corner tt,slow_hot,slow_cold,fast_cold,fast_hot_low --samples 0 -j 3` on commit 38304f0, and with the same command on a copy of signoff/dsm2.toml without its [spice] table. The table below gives the outcome.

| Bench | Under KLU | Against the sparse solver |
|---|---|---|
| noise | every corner fails: ngspice 45 reports that a noise simulation is not supported with option KLU | noise_uv 14.055 (tt), 17.184 (slow_hot), 12.404 (slow_cold), 11.712 (fast_cold), 16.486 (fast_hot_low) with the sparse solver |
| clocks | runs | equal figures at every corner |
| comparator | runs, 43.8 CPU-minutes for the five corners against 5.6 (user time of the signoff commands, at different loads) | offset_mv within 0.03 mV (one step of the search), decision_ns within 0.04 ns, kickback_mv within 0.09 mV |

On commit c8df1e1 the noise deck selects the sparse solver itself (`.option sparse` before its .noise line), and the same noise command then prints the figures of the sparse column at every corner. A copy of the comparator's tt run folder took 455 s of CPU under KLU and 43 s with the sparse solver, run alone with `/usr/bin/time ngspice -b run.sp`. The comparator's 40-sample row would cost about ten times as much under KLU in `signoff run`. The ota_dc deck of df35923 at tt took 10.7 s (lean) and 10.3 s (schematic) with the sparse solver, against 11.5 s and 9.0 s under KLU, with figures within 0.003 dB, 0.2 mVpp and 0.11 mV.

## 7. Tests

The test files below were run on commit c8df1e1 with `tclsh tests/FILE.tcl`, three files at a time, at a load average of about 2.5. Every test passed.

| File | Tests | Wall time (s) |
|---|---|---|
| tests/test_ota.tcl | 32 | 25.5 |
| tests/test_ota_extracted.tcl | 6 | 13.1 |
| tests/test_ota_noise.tcl | 4 | 0.8 |
| tests/test_ota_ramp.tcl | 10 | 0.7 |

tests/test_ota.tcl compares cm_error_mv at slow_hot on the schematics with ngspice's own reading, a `meas` of the differential output and of the common mode against VCM at every sample time, from which the test takes the sample nearest zero output. Both read 13.698 mV at the sample of period 21. On commit ff1f41d, with twelve resets at reltol 1e-6, the same test read 13.576 mV at period 27. The tests build their own decks with the kit's models and do not pass through signoff, so their runs use the sparse solver, not KLU. Earlier runs of the same files on df35923, at a load average near 23, took 86.6, 77.2, 33.9 and 1.0 s.

A full `signoff run signoff/dsm2.toml -j 3` was started on commit ba88264 and stopped after drc, lvs and pex had passed, because its comparator samples under KLU would have run past the time of this study. `signoff lock` passed on the same tree, and `signoff validate signoff/dsm2.toml` reads the file as valid.
