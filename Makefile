# ----------------------------------------------------------------------
# Makefile: builds every tile and runs the project's checks
# ----------------------------------------------------------------------

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds the process kits)
endif
export PDK_ROOT
export OMP_NUM_THREADS = 1

KIT     := ihp-sg13g2
MAGICRC := $(shell echo 'source lib/kit/kit.tcl; kit::load $(KIT); puts $$kit::magicrc' | tclsh)
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)

# A kit that does not load prints its kit: line above and leaves MAGICRC
# empty; tclsh exits 0 either way, so the output is what is checked
ifeq ($(MAGICRC),)
$(error kit '$(KIT)' did not load, so there is no Magic rc file to build with)
endif
ifeq ($(wildcard $(MAGICRC)),)
$(error kit '$(KIT)' names the Magic rc file '$(MAGICRC)', which does not exist)
endif

LEAF    := $(wildcard cells/leaf/*.mag)
TILES   := cascode_mirror_2x2 cascode_mirror_4x4 caps_2x2 caps_4x4 \
           cc_pair_nmos_2x2 cc_pair_nmos_4x4 cc_pair_pmos_2x2 cc_pair_pmos_4x4 \
           cascode_mirror_2x2_ring cascode_mirror_4x4_ring \
           cc_pair_nmos_2x2_ring cc_pair_nmos_4x4_ring \
           cc_pair_pmos_2x2_ring cc_pair_pmos_4x4_ring \
           cascode_sources_nmos_2x2 cascode_sources_nmos_4x4 \
           cascode_sources_pmos_2x2 cascode_sources_pmos_4x4 \
           cascode_sources_nmos_2x2_ring cascode_sources_nmos_4x4_ring \
           cascode_sources_pmos_2x2_ring cascode_sources_pmos_4x4_ring
TILE_SRC := lib/tiles/tiles.tcl lib/tiles/sizes.tcl lib/tiles/build.tcl \
            lib/kit/kit.tcl lib/kit/$(KIT).tcl \
            lib/headroom/headroom.tcl lib/headroom/ispec_table.tcl \
            signoff/tiles.limits.toml $(LEAF) $(MAGICRC) build/kit.stamp
LAYOUTS  := $(TILES:%=build/tiles/%.mag) $(TILES:%=build/tiles/%.gds)
NETLISTS := $(TILES:%=build/tiles/%.spice) $(TILES:%=build/tiles/%.cdl)

.PHONY: FORCE all check test kit-lvs rules params signoff pending compliance extracted \
        crossings crossings-dsm2 sources ispec gains headroom caps clean

# ======================================================================
# Build
# ======================================================================

all: $(LAYOUTS) $(NETLISTS)

# The kit and its Magic rc file of the last build; rewritten only when
# either changes, so that a build for another kit starts afresh
build/kit.stamp: FORCE
	@mkdir -p build
	@echo '$(KIT) $(MAGICRC)' | cmp -s - $@ || echo '$(KIT) $(MAGICRC)' > $@

FORCE:

# One Magic session writes every tile with its netlist and checks the
# technology of each written layout against the kit's (build.tcl); a
# failed build leaves no layout or netlist behind
$(LAYOUTS) $(NETLISTS) &: $(TILE_SRC)
	@mkdir -p build/tiles
	KIT='$(KIT)' $(MAGIC) lib/tiles/build.tcl < /dev/null > build/tiles/build.log 2>&1 || \
	    { cat build/tiles/build.log; rm -f $(LAYOUTS) $(NETLISTS); exit 1; }
	@grep '^build:' build/tiles/build.log

# Schematics of the modulator's cells: xschem writes each as a .subckt
# with its sizes as {NAME}, and netlist.tcl fills them in from the
# cell's generated parameter file, cells/schematic/CELL_params.spice
XSCHEMRC   := $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
SCHEMATICS := $(notdir $(basename $(wildcard cells/schematic/*.sch)))
SCHEMATIC_NETLISTS := $(SCHEMATICS:%=build/schematic/%.spice)

all: $(SCHEMATIC_NETLISTS)

# Layouts of the modulator's cells: one Magic session a cell, for every
# cell with a layout proc in lib/dsm2/CELL_layout.tcl.  Each writes its
# subcells under build/dsm2/CELL, so cells can be built in parallel.
DSM2_CELLS   := $(patsubst lib/dsm2/%_layout.tcl,%,$(wildcard lib/dsm2/*_layout.tcl))
DSM2_LAYOUTS := $(DSM2_CELLS:%=build/dsm2/%.gds)

all: $(DSM2_LAYOUTS)

build/dsm2/%.gds: lib/dsm2/%_layout.tcl lib/dsm2/build.tcl cells/schematic/%_params.spice $(TILE_SRC)
	@mkdir -p build/dsm2
	CELL='$*' KIT='$(KIT)' $(MAGIC) lib/dsm2/build.tcl < /dev/null > build/dsm2/$*.log 2>&1 || \
	    { cat build/dsm2/$*.log; rm -rf build/dsm2/$*.gds build/dsm2/$*.mag build/dsm2/$*; exit 1; }
	@grep '^build:' build/dsm2/$*.log

# The schematic of each laid-out cell in the form that the kit's KLayout
# LVS reader takes, beside its GDS
DSM2_CDLS := $(DSM2_CELLS:%=build/dsm2/%.cdl)

all: $(DSM2_CDLS)

build/dsm2/%.cdl: build/schematic/%.spice lib/dsm2/cdl.tcl lib/dsm2/files.tcl
	@mkdir -p build/dsm2
	tclsh lib/dsm2/cdl.tcl $< $@

# The netlists that signoff simulates for the bias and the ota: Magic's C
# extraction with the parallel unit fingers merged and the shorted
# dummies dropped, each device named as in the schematic
LEAN_CELLS := bias ota
LEAN       := $(LEAN_CELLS:%=build/dsm2/%_lean.spice)

all: $(LEAN)

extracted: $(LEAN)

build/dsm2/%_lean.spice: build/dsm2/%.gds build/schematic/%.spice \
        lib/dsm2/merge_fingers.tcl lib/dsm2/files.tcl signoff/extract_c.toml
	signoff extract signoff/extract_c.toml $*
	tclsh lib/dsm2/merge_fingers.tcl build/extracted/$*.spice $@ build/schematic/$*.spice

build/schematic/%.spice: cells/schematic/%.sch cells/schematic/%_params.spice \
        lib/dsm2/netlist.tcl lib/dsm2/files.tcl
	@mkdir -p build/schematic/raw
	PDK=$(KIT) xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -q -x -n -s \
	    -o build/schematic/raw --netlist_filename $*.spice $< \
	    > build/schematic/raw/$*.log 2>&1 || { cat build/schematic/raw/$*.log; exit 1; }
	tclsh lib/dsm2/netlist.tcl build/schematic/raw/$*.spice cells/schematic/$*_params.spice $@

# The committed parameter files of the schematics against a fresh run of
# their design scripts, which also print the budgets
params:
	@mkdir -p build/params
	@for cell in $(SCHEMATICS); do \
	    tclsh lib/dsm2/$${cell}_design.tcl build/params/$${cell}_params.spice || exit 1; \
	    diff -u cells/schematic/$${cell}_params.spice build/params/$${cell}_params.spice || \
	        { echo "cells/schematic/$${cell}_params.spice differs from a fresh run of lib/dsm2/$${cell}_design.tcl"; exit 1; }; \
	done

# The I_spec,sq and gain tables are committed; these regenerate them
ispec:
	tclsh lib/headroom/ispec_sweep.tcl

gains:
	tclsh benches/headroom_study.tcl build/headroom/study
	cp build/headroom/study/gain_table.tcl lib/headroom/gain_table.tcl

# ======================================================================
# Checks
# ======================================================================

test: all
	tclsh tests/run.tcl

# The kit's KLayout LVS deck, strict on ports, on every built tile and
# modulator cell, each in its own run folder; signoff's own LVS is Magic
# with Netgen
DSM2_KIT_LVS := $(DSM2_CELLS)

kit-lvs: all
	KIT='$(KIT)' tclsh checks/kit_lvs.tcl build/kit_lvs build/tiles $(TILES)
	$(if $(DSM2_KIT_LVS),KIT='$(KIT)' tclsh checks/kit_lvs.tcl build/kit_lvs build/dsm2 $(DSM2_KIT_LVS))

# The project's own LU.b, wide-metal spacing and tile scripts on every
# built tile, one line a tile and rule; the modulator's cells take LU.b
# and wide-metal whole and the tile check on their matched group tiles
DSM2_MATCHED := ota/ota_pair_ring ota/ota_nsources_ring ota/ota_psources_ring ota/ota_caps \
                comparator/comparator_pair bias/bias_nmos_ring bias/bias_pmos_ring
PYTHON := $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
rules: all
	@status=0; \
	    for cell in $(TILES); do \
	        $(PYTHON) rules/lu_b.py build/tiles/$$cell.gds $$cell || status=1; \
	        $(PYTHON) rules/wide_metal.py build/tiles/$$cell.gds $$cell || status=1; \
	        $(PYTHON) rules/tile_check.py build/tiles/$$cell.gds $$cell || status=1; \
	    done; \
	    for cell in $(DSM2_CELLS); do \
	        $(PYTHON) rules/lu_b.py build/dsm2/$$cell.gds $$cell || status=1; \
	        $(PYTHON) rules/wide_metal.py build/dsm2/$$cell.gds $$cell || status=1; \
	    done; \
	    for tile in $(DSM2_MATCHED); do \
	        $(PYTHON) rules/tile_check.py build/dsm2/$$tile.gds $$(basename $$tile) || status=1; \
	    done; \
	    exit $$status

signoff: all
	signoff run signoff/tiles.toml
	signoff run signoff/dsm2.toml

# The headroom study against the models, and both generated tables
# against a fresh run
headroom:
	@echo "headroom study: sg13_lv_nmos, VDS at alpha = exp(-4) and the model's gms/gds there"
	tclsh benches/headroom_study.tcl build/headroom/study
	tclsh lib/headroom/ispec_sweep.tcl build/headroom/ispec_table.tcl \
	    > build/headroom/ispec_sweep.txt
	@diff -u lib/headroom/ispec_table.tcl build/headroom/ispec_table.tcl || \
	    { echo "the committed I_spec,sq table differs from a fresh run (make ispec)"; exit 1; }
	@diff -u lib/headroom/gain_table.tcl build/headroom/study/gain_table.tcl || \
	    { echo "the committed gain table differs from a fresh run (make gains)"; exit 1; }

compliance: signoff
	tclsh tests/compliance_hand.tcl build/signoff/tiles/spec/values.csv

# The tile benches at the crossing corners, outside CI
CROSSINGS := slow_devices_small_caps fast_devices_large_caps
crossings: all
	@mkdir -p build/crossings
	cat signoff/tiles.toml signoff/crossings.corners > build/crossings/tiles.toml
	for corner in $(CROSSINGS); do \
	    for bench in mirror_2x2 mirror_4x4; do \
	        signoff sim build/crossings/tiles.toml $$bench --corner $$corner || exit 1; \
	    done; \
	done

# The modulator's benches at the two crossings, outside CI; every run
# is made without mismatch, and a missed row fails the target at the end
DSM2_CROSSINGS        := $(CROSSINGS)
DSM2_CROSSING_BENCHES := ota_dc noise clocks comparator
crossings-dsm2: all
	@mkdir -p build/crossings
	cat signoff/dsm2.toml signoff/crossings.corners > build/crossings/dsm2.toml
	@status=0; for corner in $(DSM2_CROSSINGS); do \
	    for bench in $(DSM2_CROSSING_BENCHES); do \
	        signoff sim build/crossings/dsm2.toml $$bench --corner $$corner --samples 0 || status=1; \
	    done; \
	done; exit $$status

# The cascode source benches at the five corners and over 40 mismatch
# samples, outside CI: no locked row takes their figures, so signoff run
# leaves them out
SOURCES := sources_nmos_2x2 sources_nmos_4x4 sources_pmos_2x2 sources_pmos_4x4
sources: all
	for bench in $(SOURCES); do \
	    signoff sim signoff/tiles.toml $$bench || exit 1; \
	    signoff sim signoff/tiles.toml $$bench --samples 40 || exit 1; \
	done

# Extracted capacitance of D1 and D2 of every tile, outside CI
caps: all
	@mkdir -p build/caps
	$(MAGIC) benches/tile_caps.tcl < /dev/null > build/caps/tile_caps.log 2>&1 || \
	    { cat build/caps/tile_caps.log; exit 1; }
	@grep '^caps:' build/caps/tile_caps.log

pending:
	@echo "signoff/pending: rows not yet met or not yet built"
	@cat signoff/pending

# The pending list is printed whatever the result.  The checks after the
# build run side by side, each on one core; signoff runs after them and
# spreads its own runs over the cores
check:
	@status=0; $(MAKE) --no-print-directory all || status=$$?; \
	    if [ $$status -eq 0 ]; then \
	        $(MAKE) --no-print-directory -j5 --output-sync=target test kit-lvs rules params headroom || status=$$?; \
	    fi; \
	    if [ $$status -eq 0 ]; then \
	        $(MAKE) --no-print-directory signoff compliance || status=$$?; \
	    fi; \
	    $(MAKE) --no-print-directory -s pending; exit $$status

clean:
	rm -rf build
