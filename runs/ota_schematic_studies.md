# OTA schematic studies

The runs below hold the ota and its bias cell on their schematics (the L = 5 um fallback without boosters, and the bias cell of commit f1ba349, unchanged up to commit d505268). Every simulation ran with ngspice-45 on one thread, PDK_ROOT naming the kits' folder, through `signoff sim` (signoff 1.6c) unless a section says otherwise.

## 1. Open-loop ramp against the charge-packet gain

The bench benches/ota_ramp.sp runs the bias cell and the ota open loop, with the CMFB clocked as in ota_dc and 0.93 pF of cap_cmim (23.09 x 23.09 um) on each output. Two static runs of 60 us find the input that centres the output, and the input then ramps at 2 V/s (a ramp of 20 mV over 10 ms) through +-0.45 mV about that point, after 60 us held at its start. ramp_post.tcl fits the output against the input over the samples within 0.1 V of zero output, read at 383 ns of every period, and prints ramp_gain_db. ota_dc reads the gain from charge packets in closed loop (Folded-cascode OTA, section 4).

The table below compares the two at the corners where the ramp was run. The ramp runs used `signoff sim build/ramp/dsm2.toml ota_ramp --schematic --corner C`, where build/ramp/dsm2.toml is signoff/dsm2.toml followed by signoff/ramp.benches, on commit 52eea42; the ota_dc runs used `signoff sim signoff/dsm2.toml ota_dc --schematic --corner C` on commit 1eb81dd, whose ota and bias are those of 52eea42.

| Corner | ramp_gain_db | ota_dc gain_db | Difference |
|---|---|---|---|
| tt | 48.759 | 56.455 | -7.70 dB |
| slow_hot | 44.859 | 51.004 | -6.15 dB |

The ramp misses the plan's 0.5 dB agreement by far, and not because of its speed. The slope fitted over windows of 40 samples was 274.1 at tt and 175.0 at slow_hot from 30 us after the ramp started to its end, and the static runs at 60 us gave 264.5 and 168.9, so the open-loop output had settled. The difference comes from the switched-capacitor CMFB. While the OTA runs open loop, each 96 fF capacitor that is reset between VCM and VBP in PHI1 and placed on an output in PHI2 draws an average current of f C (V_out - V_reset) from that output, a load of 1 / (2.56 MHz x 96 fF) = 4.07 MOhm from each output to the reset nodes. At slow_hot the OTA's own output resistance is 355 / 106.3 uS = 3.34 MOhm (gm1 from Folded-cascode OTA, section 4), so the load should cost 20 log10(3.34 / (3.34 || 4.07)) = 5.2 dB of the 6.15 dB seen. A copy with both reset capacitors drawn ten times smaller (CMR 2.53 x 2.53 um), run with the static part of the deck alone at slow_hot on commit d505268, gave a static gain of 302.6 (49.62 dB) against 168.9 (44.55 dB), 1.38 dB below ota_dc, of which the remaining 40.7 MOhm load accounts for 0.7 dB and the 60 us of settling for about 0.3 dB (the nominal static run read 0.31 dB below its ramp). In the int1 configuration the charge that the CMFB capacitors draw comes from the OTA's supply through the output, not from the feedback capacitor, so it does not leak the integrated charge, and the closed-loop figure of ota_dc is the one that the loop takes. An open-loop reading comparable with ota_dc would have to take that load out of the measurement, which this bench does not do. The run is kept as a miss of the review's check (design review, R5).

## 2. bias_ratio fault

The fault tests/faults/bias_ratio.patch draws the lower device of the NMOS series-ratio stack (XMNA) with a hundred times its fingers (200 fingers of 1/2 um in place of 2) and the upper device (XMNB) with 10 fingers of 4/2 um in place of 95, so that its drain VREFB, which sets the cascode gate VCN a VGS above it, falls below 1 U_T. The build of the faulty copy (`make all`) draws the bias layout and its merged extraction from the patched parameter file, so the fault reaches the extracted bias as well as its schematic.

The figures below were read from a copy of ota_dc.sp with a measure line added (VREFB at 10.9 us, during the packets), run with `signoff sim signoff/dsm2.toml ota_dc --corner C` in a scratch copy of commit f9f4d7c with the patch applied and `make all` run, on the merged extraction of the bias cell and the ota schematic.

| Corner | U_T (mV) | VREFB (mV) | gain_db | swing_vpp |
|---|---|---|---|---|
| tt | 25.9 | 8.2 | 40.613 | 1.6597 |
| slow_hot | 34.3 | 10.1 | 35.786 | 1.2970 |
| slow_cold | 20.1 | 9.3 | 42.732 | 1.5811 |
| fast_cold | 20.1 | 6.1 | 43.742 | 2.0083 |

The depth was chosen by runs on the same copy. XMNA at 200 fingers with XMNB left at 95 gave VREFB of 29 to 38 mV (above 1 U_T at tt, slow_cold and fast_cold) and 29.2 to 38.6 dB. On the bias sizes before whole fingers (commit 678fd13), XMNA alone at 50, 400 and 2000 um gave VREFB of 27.3, 2.1 and 0.36 mV at slow_hot, and at 108 um `signoff run signoff/dsm2.toml` on commit 93c676c caught that earlier patch with spec:ota_gain/schematic at 13.8 to 23.2 dB. Without the fault the bias holds VREFB near 0.29 V at slow_hot.

## 3. Crossings

The table below gives ota_dc and noise at the three crossings of the plan, from `signoff sim build/crossings/dsm2.toml BENCH --schematic --corner C` on commit 1eb81dd, where build/crossings/dsm2.toml is signoff/dsm2.toml followed by signoff/crossings.corners and signoff/fast_hot_low.corner (the target `make crossings-dsm2` writes it).

| Crossing | gain_db | swing_vpp | noise_uv | tail_ua | corner_hz |
|---|---|---|---|---|---|
| fast_hot_low | 49.834 | 0.8605 | 17.349 | 13.277 | 4298 |
| slow_devices_small_caps | 55.327 | 1.1334 | 14.499 | 11.472 | 4478 |
| fast_devices_large_caps | 57.484 | 1.6140 | 13.653 | 12.432 | 4443 |

fast_hot_low misses both the gain row (by 0.17 dB) and the swing row (by 39 mVpp). Its tail runs at 13.3 uA in place of 12, so the bias cell's replicas leave the OTA's currents high at the hot corners with low thresholds, as at slow_hot (Folded-cascode OTA, section 5). The miss stands in signoff/pending. The noise stays below the 40 uV budget at all three.

## 4. Crossings on the lean extractions

After the layouts were merged, the crossings were run again on the lean extractions of the bias and ota (and on signoff's RC extractions of the clocks and comparator) on commit de1530f, with `signoff sim build/crossings/dsm2.toml BENCH --corner C --samples 0` (the target `make crossings-dsm2`). The comparator at fast_hot_low ran once without `--samples 0`, over its 40 mismatch samples.

| Crossing | gain_db | swing_vpp | noise_uv | non_overlap_ns | window_ns | comparator offset_mv | decision_ns | kickback_mv |
|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 49.460 | 0.7383 | 16.486 | 2.960 | 189.34 | -6.95 to 1.70 (sigma 2.13, 40 samples) | 6.40 to 6.55 | 25.7 to 27.0 |
| slow_devices_small_caps | 55.316 | 1.0580 | 14.483 | 3.569 | 188.22 | -1.48 | 7.64 | 25.4 |
| fast_devices_large_caps | 57.562 | 1.5301 | 13.635 | 1.881 | 191.53 | -2.30 | 3.91 | 42.4 |

fast_hot_low misses the gain row by 0.54 dB and the swing row by 162 mVpp on the extracted cells, against 0.17 dB and 39 mVpp on the schematics (section 3). The other two crossings meet both rows. The clocks keep their non-overlap and a window above the 170 ns budget at all three, and the comparator's offset sigma at fast_hot_low stays below the 5 mV stretch row.

