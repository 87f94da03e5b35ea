# Tile sign-off, cascode mirrors

These figures come from `PDK_ROOT=/opt/pdk make check` on commit 0fcfa3c, which builds both tiles and runs the tests, the headroom study, `signoff run signoff/tiles.toml` (signoff 1.6c) and `tests/compliance_hand.tcl`, with ngspice-45 on one thread per run. The benches ran on Magic's extracted netlists of both tiles with C parasitics, the default of that commit's signoff/tiles.toml. `make crossings` was not run on this commit: it fails, because the I_spec,sq table holds the locked corners only and the benches size their replica from the table at the corner they run.

## 1. Checks

The verdict of the run was SIGNOFF OPEN. Every check of the two mirror cells passed, and the only open items are the four capacitor-array rows, whose generator is not built yet.

| Check | Result |
|---|---|
| lock | 3 of 3 passed |
| drc (kit's KLayout deck) | 2 of 2 passed |
| lvs (Magic and Netgen) | 2 of 2 passed |
| pex | 2 of 2 passed |
| spec | 9 of 13 passed: the 8 mirror rows at all five corners and the corner list; cap_ratio and cap_sigma of both sizes open (no bench) |
| faults | 2 of 2 caught: mirror_output_open by lvs, track_spacing by drc |

The project's own tests in the same run gave 538 passed and 4 failures, each a listed miss of tests/misses.

## 2. Layout figures

The areas and the extracted wiring capacitance are the figures of the lvs and pex checks.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| cascode_mirror_2x2 | 1161.5 | 133.2 |
| cascode_mirror_4x4 | 2246.9 | 273.7 |

## 3. Mirror rows

The table below gives each row at the five tile corners. The figures of the two sizes agree to four digits, except early_v, which differs in the fourth digit.

| Corner | compliance_ratio (max 1.25) | ratio_error_pct (max 1) | early_v, 2x2 (min 20 V) | early_v, 4x4 (min 20 V) |
|---|---|---|---|---|
| tt | 0.6832 | 0.2105 | 30.07 | 30.07 |
| slow_hot | 0.6768 | 0.3360 | 36.70 | 36.70 |
| slow_cold | 0.6814 | 0.4444 | 29.28 | 29.28 |
| fast_cold | 0.6986 | 0.0781 | 23.99 | 23.99 |
| fast_hot_low | 0.6848 | 0.0967 | 32.54 | 32.54 |

The sigma rows ran 40 fixed-seed mismatch samples at tt.

| Row | Sigma of ratio_signed_pct | Limit |
|---|---|---|
| mirror_sigma_2x2 | 2.480 % | 3 % |
| mirror_sigma_4x4 | 1.076 % | 1.5 % |

## 4. early_v against a two-device estimate

`tclsh tests/compliance_hand.tcl build/signoff/tiles/spec/values.csv` compares early_v at tt with the output resistance of the source device alone, simulated at its share of the rule's compliance voltage, times the model's gms/gds of the cascode at that point. It fails when the two lie more than 35 % apart. It printed the lines below.

```
row              vrule/V   vds1/V   vds2/V    gain2    hand/V measured/V    error
mirror_early_2x2  0.3849   0.2588   0.1261     15.6     40.60     30.07   -25.9%
mirror_early_4x4  0.3849   0.2588   0.1261     16.1     41.90     30.07   -28.2%
compliance_hand: early_v at tt within 35 % of the two-device estimate
```

The estimate reads high by 26 to 28 % at both sizes. It takes the gms/gds of a lone device at the cascode's bias and leaves out the body effect and the drain junction load of the source array, so a figure below it is expected, and a broken cascode reads far below it (3.52 V with the cascodes shorted, 6.76 V with 0.5 um cascodes, in tests/test_early_cases.tcl of the same run).
