# Clock generator, crossings and corners

These figures come from the clocks bench (benches/clocks.sp with benches/clocks_post.tcl) on the extracted netlist of the clocks cell (parasitics = "rc"), on commit 4e9d288, with PDK_ROOT naming the kits' folder and ngspice-45 on one thread per run. The four locked corners ran one at a time with `signoff sim signoff/dsm2.toml clocks --corner NAME`. The crossings ran outside CI from a copy of signoff/dsm2.toml with signoff/crossings.corners and the fast_hot_low corner of signoff/tiles.limits.toml appended, written to build/crossings/dsm2.toml, one corner at a time with `signoff sim build/crossings/dsm2.toml clocks --corner NAME`.

## 1. Figures

The needed values are a gap of at least 0 and at most 25.3 ns, a delay of at least 0 ns and a window of at least 170 ns (doc/clocks.rst, section 5). Every corner and crossing below lies inside them.

| Corner | Kind | non_overlap_ns | delay_ns | window_ns |
|---|---|---|---|---|
| tt | locked | 2.465 | 1.267 | 190.38 |
| slow_hot | locked | 4.099 | 2.071 | 187.09 |
| slow_cold | locked | 3.117 | 1.587 | 189.12 |
| fast_cold | locked | 1.601 | 0.821 | 192.10 |
| slow_devices_small_caps | crossing | 3.569 | 1.830 | 188.22 |
| fast_devices_large_caps | crossing | 1.881 | 0.963 | 191.53 |
| fast_hot_low | crossing | 2.960 | 1.496 | 189.34 |

## 2. Layout checks

`signoff run signoff/dsm2.toml --only drc,lvs,pex` on the same commit passed drc, lvs and pex for the cell (1 of 1 item each) and gave clocks.area_um2 = 235.74. rules/lu_b.py gave PASS with a worst distance of 1.350 um, and rules/wide_metal.py found no wide line to measure.

The kit's KLayout LVS deck, which `make kit-lvs` runs on the tiles only, was run once outside make on the same commit. The schematic netlist was turned into the deck's form by `sed -n '/^.subckt/,/^.ends/p' build/schematic/clocks.spice | grep -v '^\*' | sed -E 's/^X(M\S+)/\1/; s/ ng=[0-9]+ m=1//'`, written as clocks.cdl beside a copy of build/dsm2/clocks.gds, and `KIT=ihp-sg13g2 tclsh checks/kit_lvs.tcl RUN IN clocks` printed PASS: netlists match in strict port mode, 26 devices in the netlist, 26 after the deck merged parallel ones.
