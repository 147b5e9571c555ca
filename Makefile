# ============================================================================
# Makefile   Brenk build, views, characterisation and tests
# ============================================================================

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS    := brk_c2_x1
CONFIG   := signoff/brenk.toml

.PHONY: all cells views extract probe update unit test signoff clean

all: views

# ----------------------------------------------------------------------------
# Cells and views
# ----------------------------------------------------------------------------

cells:
	rm -rf build/cells
	$(MAGIC) tcl/make_cells.tcl </dev/null

views: cells
	tclsh tcl/make_views.tcl $(CELLS)

extract: cells
	signoff extract $(CONFIG) $(CELLS)

# Copy rebuilt views over the committed ones
update: views
	cp build/views/lib/*.lib lib/
	cp build/views/lef/*.lef lef/
	cp build/views/cdl/*.cdl cdl/
	cp build/views/verilog/*.v verilog/

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

PROBE_NETLIST ?= build/extracted/brk_c2_x1.spice
PROBE_RUN     ?= build/probe

probe:
	tclsh char/arc.tcl -netlist $(PROBE_NETLIST) -cell brk_c2_x1 \
	    -pin a -edge rise -output q -output_edge rise \
	    -start "a 0 b 0" -side "b 1" \
	    -corners "typ_1p20V_25C slow_1p08V_125C" -run $(PROBE_RUN)

pincap: extract
	tclsh char/pincap.tcl -cell brk_c2_x1 -netlist build/extracted/brk_c2_x1.spice \
	    -out build/pincap/brk_c2_x1.tcl

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

UNIT := $(filter-out tests/celem.test,$(wildcard tests/*.test))

unit:
	@status=0; \
	for test in $(UNIT); do tclsh $$test || status=1; done; \
	tests/magic.sh tests/celem.test || status=1; \
	exit $$status

signoff: views
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
