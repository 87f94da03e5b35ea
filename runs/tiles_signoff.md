# Tile sign-off, cascode mirrors

These figures come from `signoff run signoff/tiles.toml` (signoff 1.6c) and `make crossings` on commit 5912ac0, after `make all`, with ngspice-45 on one thread per run. The benches run on Magic's extracted netlists (C parasitics) of both tiles.

## 1. Checks

The verdict of the run was SIGNOFF OPEN. Every check of the two mirror cells passed, and the only open items are the two capacitor-array rows, whose generator is not built yet.

| Check | Result |
|---|---|
| lock | 3 of 3 passed |
| drc (kit's KLayout deck) | 2 of 2 passed |
| lvs (Magic and Netgen) | 2 of 2 passed |
| pex | 2 of 2 passed |
| spec | 4 mirror rows met at all four corners; cap_ratio_2x2 and cap_ratio_4x4 open (no bench) |
| faults | 2 of 2 caught: mirror_output_open by lvs, track_spacing by drc (M1.b) |

## 2. Layout figures

The areas and the extracted wiring capacitance are printed by the lvs and pex checks.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| cascode_mirror_2x2 | 527.7 | 60.6 |
| cascode_mirror_4x4 | 1384.4 | 178.6 |

## 3. Mirror rows

The table below gives each row at the four corners of the specification and at the three crossing corners. The figures of the two sizes agree to four digits.

| Corner | compliance_ratio (max 1.25) | ratio_error_pct (max 1) |
|---|---|---|
| tt | 0.6432 | 0.2417 |
| slow_hot | 0.6350 | 0.0922 |
| slow_cold | 0.6730 | 0.0586 |
| fast_cold | 0.6718 | 0.4201 |
| fast_hot_low | 0.6438 | 0.7446 |
| slow_devices_small_caps | 0.6423 | 0.0654 |
| fast_devices_large_caps | 0.6432 | 0.3952 |

## 4. Compliance against the headroom rule

`tclsh tests/compliance_hand.tcl build/signoff/tiles/spec/values.csv` compares each compliance figure with v_dssat(src) / (v_dssat(src) + v_dssat(cas)) = 9.403 / (9.403 + 5.478) = 0.632, the ratio expected when the output cascode is in triode with a negligible drop at the compliance point. It printed the lines below, and fails when a figure lies more than 10 % away.

```
row                    corner      measured      hand    error
mirror_compliance_2x2  tt            0.6432    0.6319    +1.8%
mirror_compliance_2x2  slow_hot      0.6350    0.6319    +0.5%
mirror_compliance_2x2  slow_cold     0.6730    0.6319    +6.5%
mirror_compliance_2x2  fast_cold     0.6718    0.6319    +6.3%
mirror_compliance_4x4  tt            0.6432    0.6319    +1.8%
mirror_compliance_4x4  slow_hot      0.6350    0.6319    +0.5%
mirror_compliance_4x4  slow_cold     0.6730    0.6319    +6.5%
mirror_compliance_4x4  fast_cold     0.6718    0.6319    +6.3%
compliance_hand: every figure within 10 % of the hand figure
```
