# ============================================================================
# Makefile   Brenk build, characterisation, views and tests
# ============================================================================

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
RELEASE  := cells/release.tcl
CONFIG   := signoff/brenk.toml
SOURCES  := brenk.tcl $(wildcard cells/*.tcl tcl/*.tcl tcl/brenk/*.tcl)
CHAR     := $(wildcard char/*.tcl)

# Cell names from the release file. The list is read when a recipe uses it,
# so a broken release file stops only the steps that need the cells. Note
# that $(shell) drops the exit code, so .SHELLSTATUS is checked instead.
CELLS     = $(strip $(shell tclsh tcl/release_cells.tcl $(RELEASE)) \
              $(if $(filter 0,$(.SHELLSTATUS)),,$(error cannot read the cell list from $(RELEASE))))

.PHONY: all cells extract char char-bench views block update probe pinaccess pinaccess-times pinaccess-mirror pending unit signoff test clean

all: views

# ----------------------------------------------------------------------------
# Build steps, each behind a stamp
# ----------------------------------------------------------------------------

cells: build/cells.stamp
extract: build/extract.stamp
char: build/char.stamp
views: build/views.stamp

# A cell built at the prompt or by make cell writes a new recipe file
# into build/cells, which makes every later stamp stale. A rebuild of the
# same recipe keeps the old file's time.
build/cells.stamp: $(SOURCES) $(wildcard build/cells/*/*.recipe)
	rm -rf $(addprefix build/cells/,$(CELLS))
	$(MAGIC) tcl/make_cells.tcl </dev/null
	touch $@

build/extract.stamp: build/cells.stamp
	signoff extract $(CONFIG) $(CELLS)
	touch $@

# Pin capacitance cell by cell, then every delay arc of every cell, at
# most THREADS ngspice processes at a time
build/char.stamp: build/extract.stamp $(CHAR)
	mkdir -p build/char
	for cell in $(CELLS); do \
	    tclsh char/pincap.tcl -cell $$cell -netlist build/extracted/$$cell.spice \
	        -out build/char/$$cell.tcl || exit 1; \
	done
	tclsh char/char.tcl -cells '$(CELLS)' -jobs $(THREADS)
	touch $@

build/views.stamp: build/char.stamp
	tclsh tcl/make_views.tcl $(CELLS)
	touch $@

# Copy rebuilt views over the committed ones
update: build/views.stamp
	cp build/views/lib/*.lib lib/
	cp build/views/lef/*.lef lef/
	cp build/views/cdl/*.cdl cdl/
	cp build/views/verilog/*.v verilog/

# ----------------------------------------------------------------------------
# Micropipeline block, placed and routed by OpenROAD-flow-scripts
# ----------------------------------------------------------------------------

FLOW_HOME  ?= /opt/orfs/flow
BLOCK_RUN  := build/block
BLOCK_FLOW := $(BLOCK_RUN)/results/ihp-sg13g2/micropipe/base
BLOCK_IN   := block/micropipe.v block/micropipe.sdc block/config.mk block/keep.tcl \
              route/tracks.tcl $(wildcard lef/*.lef lib/*.lib)

block: build/block.stamp

# The flow reads the Brenk GDS as built, so a rebuilt cell reroutes the block
build/block.stamp: build/cells.stamp $(BLOCK_IN)
	rm -rf $(BLOCK_RUN)
	mkdir -p $(BLOCK_RUN)
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_RUN) \
	    NUM_CORES=$(THREADS) finish > $(BLOCK_RUN)/flow.log 2>&1 \
	    || { tail -n 30 $(BLOCK_RUN)/flow.log; exit 1; }
	for kind in odb gds def v; do \
	    cp $(BLOCK_FLOW)/6_final.$$kind $(BLOCK_RUN)/routed.$$kind || exit 1; \
	done
	touch $@

# ----------------------------------------------------------------------------
# One cell for a fault build
# ----------------------------------------------------------------------------

# Layout and CDL of one release cell, rebuilt in place in build/cells/CELL
# with no extraction, characterisation or views, so that a planted fault is
# judged against the committed Liberty and Verilog
.PHONY: cell
cell:
	@test -n '$(CELL)' || { echo "usage: make cell CELL=NAME" >&2; exit 2; }
	BRENK_CELL='$(CELL)' $(MAGIC) tcl/make_cell.tcl </dev/null

# ----------------------------------------------------------------------------
# Timing probe: one arc over the kit grid at both corners
# ----------------------------------------------------------------------------

PROBE_NETLIST ?= build/extracted/brk_c2_x1.spice
PROBE_RUN     ?= build/probe

probe: build/extract.stamp
	tclsh char/arc.tcl -netlist $(PROBE_NETLIST) -cell brk_c2_x1 \
	    -pin a -edge rise -output q -output_edge rise \
	    -start "a 0 b 0" -side "b 1" \
	    -corners "typ_1p20V_25C slow_1p08V_125C" -run $(PROBE_RUN)

# ----------------------------------------------------------------------------
# Characterisation benchmark, not a test: the stage's time on two cores,
# projected to the release, and each cell's first arc at the stage's step
# limit against a finer run
# ----------------------------------------------------------------------------

char-bench: build/extract.stamp
	taskset -c 0,1 tclsh char/speed.tcl -cells '$(CELLS)' -jobs 2

# ----------------------------------------------------------------------------
# OpenROAD pin access of the committed LEF, on the platform's tracks and on
# the block's
# ----------------------------------------------------------------------------

THREADS ?= $(shell nproc)
MIRROR  := route/mirror

# On the platform's tracks, one run a pin, with the mirrored placements only
# for the pins whose record in $(MIRROR) shows them to give other points
pinaccess:
	tclsh route/pinaccess.tcl -records $(MIRROR) -run build/pinaccess/platform -threads $(THREADS)
	tclsh route/pinaccess.tcl -tracks route/tracks.tcl -on_track 2 \
	    -run build/pinaccess/block -threads $(THREADS)

# Time of each cell on the platform's tracks, run by run
pinaccess-times:
	@for cell in $(CELLS); do \
	    tclsh route/pinaccess.tcl -cells $$cell -records $(MIRROR) \
	        -run build/pinaccess/times -threads $(THREADS) || exit 1; \
	done

# Records of every cell: one whole run of all placements and pins, its
# mirrored placements against their partners, and the runs of the check
# against it point by point. They must be written anew and committed when
# a LEF, the kit, the track file, the layout code or OpenROAD changes.
pinaccess-mirror:
	tclsh route/mirror.tcl -out $(MIRROR) -run build/pinaccess/mirror -threads $(THREADS)

# ----------------------------------------------------------------------------
# Pending list from its hand-written rows and the release file
# ----------------------------------------------------------------------------

pending:
	tclsh tcl/pending.tcl

# ----------------------------------------------------------------------------
# Tests and sign-off on what was built
# ----------------------------------------------------------------------------

# Each file's result is printed as it ends, and its whole output goes to
# build/unit.out. celem.test needs Magic and runs through tests/magic.sh.
UNIT := $(filter-out tests/celem.test,$(wildcard tests/*.test))

unit:
	@tests/unit.sh build/unit.out $(UNIT) -with tests/magic.sh tests/celem.test

signoff:
	@test -f build/views.stamp || { echo "run make views first" >&2; exit 1; }
	signoff run $(CONFIG)

test:
	@start=$$SECONDS; $(MAKE) --no-print-directory unit; status=$$?; \
	echo "stage unit tests: $$((SECONDS - start)) s"; \
	start=$$SECONDS; $(MAKE) --no-print-directory signoff || status=1; \
	echo "stage signoff run: $$((SECONDS - start)) s"; \
	exit $$status

clean:
	rm -rf build
