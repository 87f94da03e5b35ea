# Swing lost by extraction

ota_dc reads 0.7954 Vpp at slow_hot on the lean extractions of the bias and the ota, against 0.8858 Vpp on both schematics, so the row ota_swing, missed by 14 mVpp on the schematics, is missed by 105 mVpp after extraction. The runs below separate the loss between the two cells and between the wiring capacitances of the ota. They ran on commit 942201a, whose ota and bias have the geometry of commit c4fadbe, with ngspice-45 on one thread.

## 1. Method

`signoff sim signoff/dsm2.toml ota_dc --corner C --samples 0` wrote a run folder for each corner (for fast_hot_low, `signoff sim build/crossings/dsm2.toml ota_dc --corner fast_hot_low --samples 0 --out build/split/fhl_run`, with build/crossings/dsm2.toml written as `make crossings-dsm2` writes it). Its deck run.sp includes cells.spice, which holds the bias and ota subcircuits of the lean netlists. Copies of the folder were then run with ngspice and read with benches/ota_post.tcl (SIGNOFF_DIR set to the copy), after one subcircuit in cells.spice was replaced by the schematic's (build/schematic/bias.spice or build/schematic/ota.spice), or after a set of the ota's wiring capacitors (the Cw elements of the lean netlist, 199 in all) was deleted. signoff itself refuses a schematic in place of an extraction, so these copies are studies, not sign-off runs.

## 2. Results

The table below gives the figures at slow_hot.

| bias netlist | ota netlist | gain_db | swing_vpp |
|---|---|---|---|
| lean | lean | 50.958 | 0.7954 |
| schematic | lean | 50.977 | 0.8004 |
| lean | schematic | 51.227 | 0.8809 |
| lean | lean without any Cw | 51.227 | 0.8824 |
| lean | lean without the drain and source areas and perimeters of its devices (ad, as, pd, ps and pre_layout=0 deleted) | 50.963 | 0.7958 |
| lean | lean without the 66 Cw on RAP, RAN, RBP, RBN | 51.197 | 0.8800 |
| lean | lean without the 21 Cw on CMC | 50.984 | 0.8065 |
| lean | lean without the 41 Cw on OUTP, OUTN | 51.008 | 0.8094 |
| lean | lean without the 52 Cw on FOLDN, FOLDP, SRCN, SRCP, TAIL | 50.937 | 0.7959 |

The same comparison at tt and at the fast_hot_low crossing is given below.

| Corner | lean and lean | ota without the Cw on RAP, RAN, RBP, RBN | ota schematic |
|---|---|---|---|
| tt | 56.481 dB, 1.2985 Vpp | 56.758 dB, 1.3700 Vpp | 56.808 dB, 1.3703 Vpp |
| fast_hot_low | 49.460 dB, 0.7383 Vpp | 49.852 dB, 0.8714 Vpp | 49.939 dB, 0.8749 Vpp |

## 3. Cause

The bias extraction costs 5 mVpp and the ota extraction 85 mVpp at slow_hot. Nearly all of the ota's share comes from the wiring capacitance on the four switched nodes of the CMFB, the plates of the reset capacitors CRP and CRN (RAP and RAN switch between VCM and an output, RBP and RBN between VBP and CMC). Each of these nodes carries 49 to 97 fF of wiring in the lean netlist (largest terms 20 to 24 fF to VSS, to the other reset capacitor's plate and across the capacitor, 13 to 18 fF to VBP, VCM and CMC), against about 76 fF for a reset capacitor of two 5 x 5 um units. A parasitic Cp from an RB node to a quiet net moves a charge Cp (VBP - V_CMC) into CMC every period, so in steady state the output common mode is shifted by about (Cp / CR)(VBP - V_CMC) from where the reset capacitors alone would hold it, which takes swing from one side. The capacitances on the outputs, on CMC and on the folding nodes cost 14 mVpp or less each.

At fast_hot_low the ota schematic still misses both rows (49.939 dB, 0.8749 Vpp), so that crossing is missed by the design as well as by the extraction. The remedy for the extraction loss is in the layout of the CMFB: the RA and RB tracks run 62 to 65 um along the channel between the capacitor tile and the switch tiles, at a 0.6 um pitch on four adjacent tracks between the CMC and PHI1B tracks (read from the Metal2 shapes of build/dsm2/ota.gds), and their straps cross the capacitor tile. Shorter and separated routes for these four nets, with the switches placed next to the capacitors, were not yet drawn when these runs were made.

## 4. Layout change

On commit 9fd1eee (the ota drawn by tiles::cc_pair and tiles::cascode_sources, the bias of commit 942201a) the ota's CMFB routing was changed so that RBP and RBN keep off fixed nets. In the switch rows their tracks and straps now lie between the reset-capacitor plates (order VCM, VBP, CMC, RAP, RBP, RBN, RAN), in place of beside VBP and CMC. The reset capacitors come first and last in the capacitor tile's plate order, where their RB plates have no VSS strap beside them, and the four plates take adjacent channel tracks. The table below gives ota_dc before and after, from `signoff sim signoff/dsm2.toml ota_dc --corner C --samples 0` on the rebuilt lean netlists of commits 9fd1eee and a6d41ab.

| Corner | 9fd1eee | a6d41ab |
|---|---|---|
| tt | 56.513 dB, 1.3089 Vpp | 56.566 dB, 1.3221 Vpp |
| slow_hot | 50.995 dB, 0.8031 Vpp | 51.055 dB, 0.8223 Vpp |

The wiring on RBP falls from 49 fF to about 20 fF to fixed nets (10.7 fF to VSS, 5.2 fF to PHI1B, 4.2 fF to CMC, in a trial build of the same change on commit 942201a), and a copy of that trial netlist with those remaining capacitors deleted read 0.8910 Vpp at slow_hot. The rest comes from the capacitor tile's per-row tracks over the substrate and from the switch units themselves. The row stays missed because the schematics reach only 0.8858 Vpp at slow_hot (Bias cell, section 7).
