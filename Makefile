# ==============================================================================
# Makefile : ucslice build flow
# ==============================================================================

PYTHON_EXE ?= python3
PYTHON     := PYTHONPATH=. $(PYTHON_EXE)
SIGNOFF    ?= signoff

CELLS   := $(sort $(basename $(notdir $(wildcard cells/*.py))))
GDS     := $(patsubst %,build/gds/%.gds,$(CELLS))
LEF     := $(patsubst %,build/lef/%.lef,$(CELLS)) build/lef/ucslice_site.lef
LIB_TT  := build/lib/ucslice_tt.lib
LIBRARY := $(wildcard ucslice/*.py) tech/rules.toml
LOGIC   := $(filter $(CELLS),$(sort $(basename $(notdir $(shell grep -l '^\*\.FUNCTION' cells/*.cdl)))))
CORNERS := tt ss
WORKERS ?= $(shell nproc)

.PHONY: all gds lef extract lib budget verilog views datasheets platform block check-hardening kit-compare signoff test clean

all: gds lef check-hardening lib verilog block signoff

# a layout script that fails part way must not leave a GDS that looks built
.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# layout
# ------------------------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: cells/%.py cells/%.cdl $(LIBRARY)
	@mkdir -p $(@D)
	$(PYTHON) $< $@

# ------------------------------------------------------------------------------
# views
# ------------------------------------------------------------------------------

lef: $(LEF)

$(LEF) &: $(GDS) $(wildcard cells/*.cdl) $(LIBRARY)
	rm -f build/lef/*.lef
	$(PYTHON) -m ucslice.lef --gds build/gds --cells cells --rules tech/rules.toml --out build/lef $(CELLS)

extract: gds
	@mkdir -p build/extracted
	$(SIGNOFF) extract signoff/ucslice.toml -j $(WORKERS) $(CELLS)

# ------------------------------------------------------------------------------
# characterisation and Verilog
# ------------------------------------------------------------------------------

lib: extract
	rm -rf $(patsubst %,build/lib/%,$(CORNERS)) build/lib/*.lib
	$(PYTHON) -m ucslice.characterise $(patsubst %,--corner %,$(CORNERS)) \
	    --limits signoff/core.limits.toml --workers $(WORKERS) \
	    --merge 'build/lib/ucslice_{corner}.lib' $(LOGIC)

# time a point of the largest drawn cell and of the EMC16 schematic, with the pool full
budget: extract
	$(PYTHON) -m ucslice.characterise --measure-only --corner ss \
	    --limits signoff/core.limits.toml --workers $(WORKERS) --out build/budget \
	    --cells cells --cells benches/budget \
	    --netlist 'build/extracted/{cell}.spice' --netlist 'benches/budget/{cell}.spice' \
	    ucBUF_X2 ucEMC16_CC

# always written anew, since make lib rewrites the Liberty it reads; a missing
# Liberty is left to the writer, which fails with its own message
verilog:
	rm -f build/verilog/*.v
	$(PYTHON) -m ucslice.verilog --cells cells --lib $(LIB_TT) --out build/verilog $(CELLS)

views: lef verilog
	cp build/lef/*.lef lef/
	cp build/lib/ucslice_*.lib lib/
	cp build/verilog/*.v verilog/

# datasheets of the committed views, tied to the sign-off run of REPORT
REPORT ?= build/signoff/core/report.json

datasheets: gds
	$(PYTHON) -m ucslice.datasheet --cells cells --lib 'lib/ucslice_{corner}.lib' \
	    $(patsubst %,--corner %,$(CORNERS)) --lef lef --gds build/gds \
	    --report $(REPORT) --out doc/datasheets $(LOGIC)

# ------------------------------------------------------------------------------
# blocks
# ------------------------------------------------------------------------------

FLOW_HOME ?= /opt/orfs/flow
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
PLATFORM_DIR := $(CURDIR)/build/platform

# a run-time copy of the kit's platform with the library in place of the kit's
# cells: the kit's technology files, block/platform's settings, the built GDS
# and LEF (its site first, then every cell) and the committed Liberty
platform: gds lef
	rm -rf build/platform
	mkdir -p build/platform/lef build/platform/lib build/platform/gds
	cp $(KIT_PLATFORM)/lef/sg13g2_tech.lef build/platform/lef/
	cp $(addprefix $(KIT_PLATFORM)/,sg13g2.lyt sg13g2.lyp sg13g2.map setRC.tcl fastroute.tcl) build/platform/
	cp $(KIT_PLATFORM)/IHP_rcx_patterns.rules build/platform/rcx_patterns.rules
	cp block/platform/config.mk block/platform/*.tcl build/platform/
	cp $(GDS) build/platform/gds/
	cp lib/ucslice_tt.lib lib/ucslice_ss.lib build/platform/lib/
	{ sed '/^END LIBRARY/d' build/lef/ucslice_site.lef; \
	  for cell in $(CELLS); do sed -n "/^MACRO $$cell\$$/,/^END $$cell\$$/p" build/lef/$$cell.lef; echo; done; \
	  echo 'END LIBRARY'; } > build/platform/lef/ucslice.lef
	test $$(grep -c '^MACRO ' build/platform/lef/ucslice.lef) -eq $(words $(CELLS))

# the core block, then the library block, placed and routed into build/block
# with fixed seeds; the flow keeps each under its nickname there
BLOCKS := core library

FLOW = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
           DESIGN_CONFIG=$(CURDIR)/block/$$design/config.mk PLATFORM_DIR=$(PLATFORM_DIR) \
           UCSLICE_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/build/block NUM_CORES=$(WORKERS) \
           FLOW_HOME=$(FLOW_HOME)

# a block's setting as the flow reads it, empty when the flow gives none
flow_setting = $$(cd build/block && $(FLOW) print-$(1) | sed -n 's/^$(1): //p')

# Each routed block must hold every instance of its netlist with its own cell,
# because the routed item's LVS compares the layout with the flow's netlist.
block: platform
	rm -rf build/block
	mkdir -p build/block
	for design in $(BLOCKS); do \
	    (cd build/block && $(FLOW) finish) || exit 1; \
	    $(PYTHON) block/kept.py --netlist $(call flow_setting,SYNTH_NETLIST_FILES) \
	        --def $(call flow_setting,RESULTS_DIR)/6_final.def \
	        --tie $(call flow_setting,TIEHI_CELL_AND_PORT) \
	        --tie $(call flow_setting,TIELO_CELL_AND_PORT) || exit 1; \
	done

# ------------------------------------------------------------------------------
# checks
# ------------------------------------------------------------------------------

check-hardening: gds
	$(PYTHON) -m ucslice.hardening --gds build/gds --cells cells --rules tech/rules.toml $(CELLS)

# each cell beside its kit cell at both corners; the inverter and the buffer
# must keep their input capacitance within the stated multiple of the kit's
KIT_INPUT_RATIO ?= 1.15

kit-compare: gds
	for corner in $(CORNERS); do \
	    $(PYTHON) -m ucslice.kitcompare --corner $$corner --most-input-ratio $(KIT_INPUT_RATIO) \
	        ucINV_X1 ucBUF_X2 || exit 1; \
	    $(PYTHON) -m ucslice.kitcompare --corner $$corner ucHITLAT || exit 1; \
	    $(PYTHON) -m ucslice.kitcompare --corner $$corner ucTH12 || exit 1; \
	done

signoff: gds lef lib verilog block
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/ucslice.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
