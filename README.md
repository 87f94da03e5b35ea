# giantswing_tiles

giantswing_tiles is a Tcl library of hand-drawn leaf cells for IHP SG13G2 and of Magic Tcl procs that tile them into analog primitives: common-centroid pairs, cascode mirrors, capacitor arrays and guard rings. A second-order switched-capacitor delta-sigma modulator (dsm2) built from the tiles proves the library. Cascodes are sized by the EKV charge-based saturation voltage, so that the blocks keep their margins when the 1.2 V rail sags to 1.08 V.

## 1. Set-up

Two commands do everything on a machine that has the tools listed in section 2.

| Command | Does |
|---|---|
| `make` | builds every tile layout (Magic, under build/tiles) with its GDS, its simulation netlist (.spice) and the netlist that the kit's KLayout LVS reader takes (.cdl), netlists every schematic of cells/schematic with xschem into build/schematic, with the sizes of its generated parameter file filled in, builds every modulator cell that has a layout proc (lib/dsm2/CELL_layout.tcl) into build/dsm2 with its schematic in the .cdl form beside it, and writes build/dsm2/bias_lean.spice and build/dsm2/ota_lean.spice, the netlists that signoff simulates for those two cells: Magic's C extraction (`signoff extract signoff/extract_c.toml CELL`) with the parallel unit fingers merged by lib/dsm2/merge_fingers.tcl |
| `make extracted` | writes the two lean netlists alone |
| `make params` | runs the design scripts of lib/dsm2, which print the budgets of each schematic cell, and fails when a committed parameter file of cells/schematic differs from a fresh run |
| `make rules` | runs the project's own LU.b and wide-metal spacing scripts (rules/lu_b.py, rules/wide_metal.py) and the tile check (rules/tile_check.py) on the GDS of every built tile, one line a tile and rule, and fails when any line says FAIL |
| `python3 rules/tile_check.py GDS CELL` | fails a tile whose transistor or capacitor array lacks a row-end dummy or a dummy row above or below, whose matched units (grouped by the net of each unit's drain or top-plate stub) have centroids more than 5 nm apart, or, for a cell named *_ring, whose devices no closed tie ring encloses |
| `make check` | builds everything, runs the project's tests, the kit's KLayout LVS deck on every built tile and modulator cell, `make rules` on every built tile and `make params`, prints the headroom study table, runs `signoff run` on signoff/tiles.toml and signoff/dsm2.toml, compares the mirror early voltage with a two-device estimate, and prints signoff/pending |

`bash .ci/run` installs the Debian packages the project uses and calls `make check`. It is what CI runs. Outside CI, `make crossings` runs the tile benches at the two crossing corners of signoff/crossings.corners (fast_hot_low is a locked corner and runs in CI); it fails at present, because the I_spec,sq table holds the locked corners only and the mirror figures take each device's IC at the corner. `make crossings-dsm2` runs ota_dc, noise, clocks and comparator at the same two crossings, and fails at the end when any run missed a row. The open-loop ramp bench of the ota (benches/ota_ramp.sp, about an hour a corner) is listed in signoff/ramp.benches, outside signoff/dsm2.toml, and runs with `signoff sim` on the two files joined. `make ispec` regenerates the I_spec,sq table from ngspice, `make gains` regenerates the table of the model's gms/gds from the headroom study, and `make caps` prints the extracted capacitance of the matched drain nodes of each mirror tile, and `make sources` runs the cascode source benches at the five tile corners and over 40 mismatch samples, whose figures no locked row takes. `make headroom`, part of `make check`, runs the study and fails when either committed table differs from a fresh run.

## 2. Tools

The project needs the tools below on PATH, with the IHP SG13G2 kit in the folder that PDK_ROOT names.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the specification rows over corners |
| Magic 8.3 | leaf cells, tile generation, and the extraction inside `signoff` |
| Netgen | LVS inside `signoff` |
| KLayout | the kit's DRC deck, inside `signoff` and on every unit cell in tests/test_leaf.tcl, and the kit's LVS deck in `make kit-lvs` |
| xschem 3.4 | the schematics of cells/schematic, netlisted with the kit's xschemrc |
| Python 3 with the klayout module | the kit's run_lvs.py and the scripts in rules ($PYTHON_EXE when set, else python3) |
| ngspice 45 | benches and the I_spec,sq sweep, one thread per run |
| tclsh 8.6 with tcltest | the procs and the tests |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which CI prints. Two LVS runs hold every tile. `signoff run` extracts the flattened layout with Magic and matches it with Netgen, and `make kit-lvs`, part of `make check`, runs the kit's KLayout LVS deck (run_lvs.py) in its strict port mode on the GDS and the .cdl netlist of each tile and modulator cell, one run folder a cell under build/kit_lvs, and prints one line a cell. The tile's ports are its only labels, because a label inside a leaf cell would become a pin of the tile. The .cdl netlist of a tile leaves the shorted dummies out, because the deck's simplification removes every device whose terminals all join one net from the extracted layout; that of a modulator cell is its schematic. The extraction that `signoff` simulates carries wire resistance and capacitance (parasitics = "rc"), except for the bias and the ota. Every simulation of signoff/dsm2.toml runs with ngspice's KLU solver ([spice] in that file), except the noise deck, because ngspice 45 refuses a noise analysis under KLU, and the comparator deck, whose searches cost ten times as much under KLU; both select the sparse solver again. Under KLU, ngspice does not start ota_dc on the RC extractions of the bias and the ota at any corner, and the sparse solver takes about 50 core-minutes a corner, so signoff simulates their C extractions with the fingers merged (build/dsm2/bias_lean.spice and ota_lean.spice, pending row todo:dsm2:compute_budget).

## 3. Layout of the repository

The folders below hold the project.

| Folder | Contents |
|---|---|
| lib/headroom | EKV headroom procs, the ngspice runner, and the generated I_spec,sq and gain tables (the I_spec,sq generator sits beside them) |
| lib/kit | one file a kit: layer names, rule values, device names and unit sizes |
| lib/tiles | tile procs, the sizing of each built tile, and the build script run by Magic |
| checks | the driver of the kit's KLayout LVS deck |
| rules | KLayout Python scripts that measure LU.b, the wide-metal spacing rules, array edges, common centroids and guard rings on a GDS, apart from the kit's deck |
| cells/leaf | hand-drawn Magic leaf cells |
| cells/leaf/gates | hand-drawn Magic gates of the clock generator (inverter, delay inverter, two-input NOR), each with its own rails, ties and N-well; checked by tests/test_clocks.tcl |
| cells/schematic | xschem schematics of the modulator's cells (bias, ota, comparator, clocks) and their generated parameter files |
| lib/dsm2 | the design scripts that size the schematic cells, the netlister that fills their sizes in, the layout procs of the cells, the writer of the .cdl form, the finger merge of the lean netlists, and the file reader and writer these three share (files.tcl) |
| benches | ngspice decks, the Tcl measurement that reads their sweeps, and the headroom study that generates the gain table |
| signoff | sign-off configurations, locked limits and the pending list |
| tests | tests (tests/cases holds inputs written here, tests/fixtures recorded output of the kit's tools) |
| doc | datasheets of the tiles and of the headroom rule, and the design review table |
| runs | short reports of runs that made the figures in doc |

## 4. Tiles built

The tiles below are generated by `make` and listed in signoff/tiles.toml.

| Cell | Structure | Ports |
|---|---|---|
| cascode_mirror_2x2 | 2 x 2 source array and 2 x 2 cascode array, common-centroid, a dummy at each end of every row and a dummy row below and above each array, substrate ties below and above each array and after every second row inside it, and a follower from IIN to the source gates on a sink of one source unit | IIN IOUT VCASC VDD VSS |
| cascode_mirror_4x4 | the same with 4 x 4 arrays | IIN IOUT VCASC VDD VSS |
| cc_pair_nmos_2x2, cc_pair_pmos_2x2 | differential pair of 2 units a side (nmos_w4_l2 or pmos_src), A B over B A, a dummy at each row end and a dummy row below and above, tie strips below, above and inside; the pmos pair in one N-well tied to VDD | DA DB GA GB S VSS (or VDD) |
| cc_pair_nmos_4x4, cc_pair_pmos_4x4 | the same with 8 units a side in ABBA, BAAB, BAAB, ABBA rows | DA DB GA GB S VSS (or VDD) |
| cascode_sources_nmos_2x2, cascode_sources_pmos_2x2 | two cascode current sources: a 2 x 2 source array with both branches' gates on VB and a 2 x 2 cascode array with a gate for each branch, common-centroid, with the mirror's dummy edge and ties; the pmos tile in one N-well tied to VDD | D1 D2 VB VC1 VC2 VSS (or VDD) |
| cascode_sources_nmos_4x4, cascode_sources_pmos_4x4 | the same with 4 x 4 arrays | D1 D2 VB VC1 VC2 VSS (or VDD) |
| NAME_ring (both mirrors, the four pairs and the four source tiles) | the tile inside a closed guard ring, substrate tie for nmos tiles and N-well tie for pmos tiles, joined to the tile's VSS or VDD strap | those of the tile |
| caps_2x2 | two capacitors A and B of 2 cap_cmim units each (5 x 5 um), checkerboard, inside a full ring of dummy units tied to VSS, with a substrate tie strip below and above | A_TOP A_BOT B_TOP B_BOT VSS |
| caps_4x4 | the same with 8 units a capacitor in a 4 x 4 grid, each capacitor's units mirrored through the centre | A_TOP A_BOT B_TOP B_BOT VSS |

## 5. Modulator cells drawn

The cells below are drawn by `make` from lib/dsm2/CELL_layout.tcl, with their sizes read from the generated parameter file of their schematic, and listed in signoff/dsm2.toml. Their tiles are written under build/dsm2/CELL with names that begin with the cell's name.

| Cell | Structure | Ports | Area |
|---|---|---|---|
| bias | IBIAS into a cascoded VBN replica with a level shift, every NMOS sink a copy of it under a cascode at VCN, and the VBP replica under a cascode at VCP (schematic typed by cells/schematic/bias_schematic.tcl). NMOS group inside a substrate ring and PMOS group in one N-well inside a well ring above it, each a stack of arrays drawn by tiles::array_tile with a dummy row below and above every array and a dummy at each row end: the VBN mirror (4/5 um replica, pull-down and sinks) under its 4/2 um cascodes on VCN and the VBP mirror (2/1 um) from tiles::mirror_arrays, and every other device in an array of its own; both groups routed to one column of Metal3 straps joined across the gap | IBIAS VBN VCN VBP VCP VTAIL VREFB VCMI VDD VSS | 29062 um2 (89.4 x 324.9 um) |
| comparator | StrongARM latch with an NMOS input pair from the 2x2 nmos pair tile (comparator_pair), and a core of kit units (latch, reset and tail devices, two inverters and a NOR latch) in mirrored rows routed to Metal3 straps | INP INN CLK DOUT DOUTB VDD VSS | 2629.5 um2 (27.0 x 97.4 um) |
| ota | folded-cascode OTA of int1 in six ringed tiles: the input pair over its tail (the grid form of tiles::cc_pair), the folding sources under their cascodes and the output sources under their cascodes (the grid form of tiles::cascode_sources), the CMFB capacitor array, and one row each of the NMOS and PMOS switch devices; every matched pair of devices shares one centroid, and the tiles are joined through a Metal2 channel on which the pins are labelled | INP INN OUTP OUTN VCM PHI1 PHI2 VBN VCN VBP VCP VTAIL VREFB VDD VSS | 44416 um2 (199.7 x 222.5 um) |
| clocks | eleven own gates (cells/leaf/gates) in one row sharing rails and wells by abutment, tracks on Metal3, inside a substrate ring | CLK PHI1 PHI2 PHI1D PHI2D VDD VSS | 235.74 um2 (26.88 x 8.77 um) |

Each area is the CELL.area_um2 figure of `signoff run signoff/dsm2.toml --only drc,lvs,pex`, where drc, lvs and pex passed for the cell: on commit d4596c4 for bias, 5af24e0 for comparator, 4e9d288 for clocks and af88f7e for ota.
