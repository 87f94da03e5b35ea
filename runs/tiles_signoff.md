# Tile sign-off, cascode mirrors

These figures come from `make check` on commit 0fcfa3c, with PDK_ROOT naming the kits' folder, which builds both tiles and runs the tests, the headroom study, `signoff run signoff/tiles.toml` (signoff 1.6c) and `tests/compliance_hand.tcl`, with ngspice-45 on one thread per run. The benches ran on Magic's extracted netlists of both tiles with C parasitics, the default of that commit's signoff/tiles.toml. `make crossings` was not run on this commit: it fails, because the I_spec,sq table holds the locked corners only and the benches size their replica from the table at the corner they run.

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

## 5. RC extraction and the kit's LVS deck

A second `make check` ran on commit f021ab9, where both configurations extract wire resistance and capacitance (parasitics = "rc"), the leaf cells carry no labels, and `make kit-lvs` runs the kit's KLayout LVS deck. Its verdict was SIGNOFF OPEN with the same open items, and the project's tests gave 565 passed and the same 4 listed misses. The kit's deck printed the lines below.

```
kit_lvs: cascode_mirror_2x2       PASS: netlists match in strict port mode, 10 devices in the netlist, 6 after the deck merged parallel ones
kit_lvs: cascode_mirror_4x4       PASS: netlists match in strict port mode, 34 devices in the netlist, 6 after the deck merged parallel ones
```

The mirror rows on the RC extraction are given below. Against the C-only figures of section 3, compliance_ratio rose by at most 0.5 %, ratio_error_pct by at most 0.004 percentage points, and early_v fell by 0.4 to 0.8 % for the 2x2 tile and by 1.1 to 2.1 % for the 4x4 tile.

| Corner | compliance_ratio, 2x2 / 4x4 | ratio_error_pct, 2x2 / 4x4 | early_v, 2x2 / 4x4 (V) |
|---|---|---|---|
| tt | 0.6841 / 0.6857 | 0.2116 / 0.2132 | 29.91 / 29.61 |
| slow_hot | 0.6775 / 0.6787 | 0.3372 / 0.3391 | 36.56 / 36.30 |
| slow_cold | 0.6826 / 0.6847 | 0.4457 / 0.4481 | 29.09 / 28.71 |
| fast_cold | 0.6998 / 0.7020 | 0.0790 / 0.0804 | 23.81 / 23.49 |
| fast_hot_low | 0.6855 / 0.6867 | 0.0977 / 0.0992 | 32.41 / 32.17 |

The sigma rows gave 2.478 % (2x2, limit 3 %) and 1.075 % (4x4, limit 1.5 %). The two-device estimate of section 4 read 26.3 % and 29.3 % above early_v at tt. In one earlier `signoff run` of the same configuration, one mismatch sample of the 4x4 bench (tt, sample 14) reached its operating point only through ngspice's transient fallback, which signoff noted; the same deck, run again outside signoff, converged without it and wrote identical sweep data, and the note did not recur in the run above.

## 6. Capacitor arrays and the rule scripts

`make check` with OMP_NUM_THREADS=1 on commit b5869e9 added caps_2x2 and caps_4x4 and the project's LU.b and wide-metal scripts. The verdict of `signoff run signoff/tiles.toml` was SIGNOFF PASS: lock, drc, lvs and pex 4 of 4, spec 13 of 13 and faults 2 of 2. The project's tests gave 738 passed and 8 failures, each a listed miss of tests/misses. The kit's LVS deck matched all four tiles, and the rule scripts printed the lines below.

```
lu_b: cascode_mirror_2x2 PASS worst 14.280 um
wide_metal: cascode_mirror_2x2 PASS 28 wide edges, no neighbour inside the space
lu_b: cascode_mirror_4x4 PASS worst 11.895 um
wide_metal: cascode_mirror_4x4 PASS 44 wide edges, no neighbour inside the space
lu_b: caps_2x2 PASS nothing to measure, no N+ active outside N-well
wide_metal: caps_2x2 PASS 116 wide edges, no neighbour inside the space
lu_b: caps_4x4 PASS nothing to measure, no N+ active outside N-well
wide_metal: caps_4x4 PASS 240 wide edges, no neighbour inside the space
```

The capacitor rows are given below, with the areas and the wiring capacitance of the lvs and pex checks. The mirror rows were those of section 5 to four digits.

| Cell | ratio_error_pct, worst of five corners (max 0.5) | sigma of ratio_signed_pct, 40 samples (max 0.3 / 0.15) | Area (um2) | Wiring (fF) |
|---|---|---|---|---|
| caps_2x2 | 0.0193 % | 0.146 % | 1436.3 | 72.0 |
| caps_4x4 | 0.0098 % | 0.090 % | 3026.9 | 185.7 |

## 7. Pairs, guard rings and the rule check

`make check` with OMP_NUM_THREADS=1 on commit d90229a added the four pair tiles, the six ringed tiles and the project's rule check (rules/tile_check.py). The verdict of `signoff run signoff/tiles.toml` was SIGNOFF PASS: lock 3 of 3, drc, lvs and pex 14 of 14, spec 13 of 13 and faults 2 of 2. The project's tests gave 818 passed and 8 failures, each a listed miss of tests/misses. All 56 lines of `make kit-lvs` and `make rules` (14 tiles, four checks) said PASS. The worst LU.b distance was 14.280 um, in cascode_mirror_2x2 and cc_pair_nmos_2x2, and the rule check found every centroid within 0.000 um and each ringed tile inside one closed ring.

The pair rows are stretch rows, printed and not gating. Both were met with 40 samples at tt.

| Row | Figure | Limit |
|---|---|---|
| pair_offset_2x2 (cc_pair_pmos_2x2) | 0.777 mV | 3 mV |
| pair_offset_4x4 (cc_pair_pmos_4x4) | 0.596 mV | 1.5 mV |

The mirror and capacitor rows were those of sections 5 and 6 to four digits, and signoff noted that no bench measures the ringed tiles, whose netlists are those of the tiles inside them.
