# ==============================================================================
# Makefile : ucslice build flow
# ==============================================================================

PYTHON_EXE ?= python3
PYTHON     := PYTHONPATH=. $(PYTHON_EXE)
SIGNOFF    ?= signoff

CELLS   := $(sort $(basename $(notdir $(wildcard cells/*.py))))
GDS     := $(patsubst %,build/gds/%.gds,$(CELLS))
LEF     := $(patsubst %,build/lef/%.lef,$(CELLS)) build/lef/ucslice_site.lef
VERILOG := $(patsubst %,build/verilog/%.v,$(CELLS))
LIB_TT  := lib/ucslice_tt.lib
LIBRARY := $(wildcard ucslice/*.py) tech/rules.toml

.PHONY: all gds lef verilog views check-hardening signoff test clean

all: gds lef check-hardening signoff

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

verilog: $(VERILOG)

# A missing Liberty is left to the writer, which fails with its own message.
$(VERILOG) &: $(wildcard cells/*.cdl) $(wildcard $(LIB_TT)) $(LIBRARY)
	rm -f build/verilog/*.v
	$(PYTHON) -m ucslice.verilog --cells cells --lib $(LIB_TT) --out build/verilog $(CELLS)

views: lef verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# ------------------------------------------------------------------------------
# checks
# ------------------------------------------------------------------------------

check-hardening: gds
	$(PYTHON) -m ucslice.hardening --gds build/gds --cells cells --rules tech/rules.toml $(CELLS)

signoff: gds lef
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/ucslice.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
