# Clock generator, crossings and corners

These figures come from the clocks bench (benches/clocks.sp with benches/clocks_post.tcl) on the extracted netlist of the clocks cell (parasitics = "rc"), on commit c2c35ca, with PDK_ROOT naming the kits' folder and ngspice-45 on one thread per run. The four locked corners ran one at a time with `signoff sim signoff/dsm2.toml clocks --corner NAME`. The crossings ran outside CI from a copy of signoff/dsm2.toml with signoff/crossings.corners and the fast_hot_low corner of signoff/tiles.limits.toml appended, written to build/crossings/dsm2.toml, one corner at a time with `signoff sim build/crossings/dsm2.toml clocks --corner NAME`.

## 1. Figures

The needed values are at least 1.0 ns and at most 25.3 ns of gap, at least 0.5 ns of delay and at least 170 ns of window (doc/clocks.rst, section 5). Every corner and crossing below lies inside them.

| Corner | Kind | non_overlap_ns | delay_ns | window_ns |
|---|---|---|---|---|
| tt | locked | 2.958 | 1.966 | 191.28 |
| slow_hot | locked | 4.895 | 3.193 | 188.56 |
| slow_cold | locked | 3.721 | 2.430 | 190.24 |
| fast_cold | locked | 1.946 | 1.314 | 192.70 |
| slow_devices_small_caps | crossing | 4.244 | 2.782 | 189.50 |
| fast_devices_large_caps | crossing | 2.271 | 1.530 | 192.24 |
| fast_hot_low | crossing | 3.571 | 2.396 | 190.44 |

## 2. Layout checks

The layout has not changed since commit b4815be, on which these checks ran. `signoff run signoff/dsm2.toml --only drc,lvs,pex` passed drc, lvs and pex for the cell (1 of 1 item each) and gave clocks.area_um2 = 213.81. rules/lu_b.py gave PASS with a worst distance of 1.750 um, and rules/wide_metal.py found no wide line to measure.

The kit's KLayout LVS deck, which `make kit-lvs` runs on the tiles only, was run once by hand on commit b4815be. The schematic netlist was turned into the deck's form by `sed -n '/^.subckt/,/^.ends/p' build/schematic/clocks.spice | grep -v '^\*' | sed -E 's/^X(M\S+)/\1/; s/ ng=1 m=1//'`, written as clocks.cdl beside a copy of build/dsm2/clocks.gds, and `KIT=ihp-sg13g2 tclsh checks/kit_lvs.tcl RUN IN clocks` printed PASS: netlists match in strict port mode, 26 devices in the netlist, 26 after the deck merged parallel ones.
