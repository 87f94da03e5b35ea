# Monte Carlo preview of the ota

These figures come from ota_dc with 40 fixed-seed mismatch samples (seeds 1 to 40) at tt and VDD = 1.08 V, on the extracted ota with its bias cell from the schematic, outside CI. The run is a preview: the locked yield rows take their figures from the loop bench, which is not written yet.

## 1. Run

The command was run on the layout of commit 6daf54e (working tree of 317d145), with PDK_ROOT naming the kits' folder, signoff 1.6c and ngspice-45 on one thread a run, two runs at a time:

    OMP_NUM_THREADS=1 signoff sim build/ota_mc/dsm2_mc.toml ota_dc -j 2 --corner tt --samples 40 --at vdd=1.08 --out build/signoff/ota_mc

build/ota_mc/dsm2_mc.toml is signoff/dsm2.toml with two stretch rows added, ota_gain_mc (ota_dc.gain_db, min 50) and ota_swing_mc (ota_dc.swing_vpp, min 0.9), each with samples = 40, corners = ["tt"] and at = {vdd = 1.08}, because the locked ota rows carry no samples. Its ota netlist was the lean extraction that signoff simulates from commit 08897ec on (Folded-cascode OTA, section 8): Magic's C extraction with the parallel unit fingers merged and the shorted dummies dropped. The netlist of this run was written by the first form of lib/dsm2/merge_fingers.tcl, which differs from the committed one only in the names of the merged devices. Wire resistance is left out. The 41 runs took 1928 core-seconds.

## 2. Results

Every one of the 40 samples meets both rows. The table below summarises them; each sample's figures are in its post.log under build/signoff/ota_mc/spec/ota_dc.

| Figure | Nominal | Mean | Sigma | Least (sample) | Greatest | Samples meeting the row |
|---|---|---|---|---|---|---|
| gain_db (min 50 dB) | 55.455 | 55.470 | 0.361 | 54.854 (26) | 56.308 | 40 of 40 |
| swing_vpp (min 0.9 Vpp) | 1.0738 | 1.0752 | 0.0143 | 1.0509 (19) | 1.1087 | 40 of 40 |

The samples meeting both rows together are 40 of 40. The plan's schematic probe of the fallback put every sample above 54.3 dB at the same corner and supply; the lowest sample here reads 54.854 dB.

## 3. The cascoded bias

The same preview was run again on the cells of commit 0674eae: the bias of the cascoded replicas (commit d4596c4), the ota with its CMFB clock routing of e42efb1, both on their lean extractions, and the bench of that commit (reltol 1e-4, six reset periods, cm_error_mv). The command was

    OMP_NUM_THREADS=1 signoff sim build/ota_mc/dsm2_mc.toml ota_dc -j 2 --corner tt --samples 40 --at vdd=1.08 --out DIR

with DIR a scratch folder outside the repository, and where build/ota_mc/dsm2_mc.toml is signoff/dsm2.toml of that commit with three stretch rows added: ota_gain_mc, ota_swing_mc and ota_cm_error_mc (max 15 mV), each with samples = 40, corners = ["tt"] and at = {vdd = 1.08}. The 41 runs took 517 core-seconds.

| Figure | Nominal | Mean | Sigma | Least (sample) | Greatest (sample) | Samples meeting the row |
|---|---|---|---|---|---|---|
| gain_db (min 50 dB) | 56.033 | 55.983 | 0.150 | 55.696 (7) | 56.402 (19) | 40 of 40 |
| swing_vpp (min 0.9 Vpp) | 1.1914 | 1.1894 | 0.0089 | 1.1683 (9) | 1.2061 (25) | 40 of 40 |
| cm_error_mv (max 15 mV) | 1.765 | 2.225 | 1.046 | 0.264 (29) | 4.677 (7) | 40 of 40 |

Every one of the 40 samples meets all three rows, so the count that meets both OTA rows together is 40 of 40, as on the earlier cells.
