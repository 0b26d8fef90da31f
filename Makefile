# ------------------------------------------------------------------------------
# Makefile
# Undel library flow
# ------------------------------------------------------------------------------

SHELL      := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PYTHON     := .venv/bin/python
HOST_PYTHON ?= python3
CELLS       = undel__inv_2 undel__clkbuf_4 undel__tap_1
MAGICRC     = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES    := $(shell find undel -name '*.py') tech/sky130hs.toml spec/sizing.toml
CONFIG     := signoff/undel.toml

GDS        := $(CELLS:%=build/gds/%.gds)
CDL        := $(CELLS:%=build/cdl/%.cdl)
LEF        := $(CELLS:%=build/lef/%.lef)
VERILOG    := $(CELLS:%=build/verilog/%.v)

.PHONY: all views test pytest signoff update-views clean

all: views

# ==============================================================================
# Environment
# ==============================================================================

$(PYTHON): pyproject.toml
	$(HOST_PYTHON) -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Stops before anything is written when the kit, the platform or the table is wrong
build/platform.ok: $(PYTHON) tech/sky130hs.toml
	@test -n "$${PDK_ROOT:-}" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "make: $(MAGICRC) is missing" >&2; exit 1; }
	@$(PYTHON) -m undel.tech > /dev/null
	@mkdir -p build && touch $@

# ==============================================================================
# Views
# ==============================================================================

views: $(GDS) $(CDL) $(LEF) $(VERILOG)

build/gds/%.gds: build/platform.ok $(SOURCES)
	$(PYTHON) -m undel.build gds $* --out $@

build/cdl/%.cdl: build/platform.ok $(SOURCES)
	$(PYTHON) -m undel.build cdl $* --out $@

build/verilog/%.v: build/platform.ok $(SOURCES)
	$(PYTHON) -m undel.build verilog $* --out $@

build/lef/%.lef: build/gds/%.gds scripts/lef.tcl
	@mkdir -p build/lef/$*.run
	cd build/lef/$*.run && UNDEL_CELL=$* UNDEL_GDS=../../gds/$*.gds UNDEL_LEF=../$*.lef.partial \
	    UNDEL_CLASS=$(if $(filter undel__tap_%,$*),welltap,core) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) ../../../scripts/lef.tcl < /dev/null > magic.log 2>&1 \
	    || { tail -5 magic.log >&2; exit 1; }
	mv build/lef/$*.lef.partial $@

# Copies freshly built views over the committed ones
update-views: views
	for cell in $(CELLS); do \
	    mkdir -p cells/$$cell; \
	    cp build/cdl/$$cell.cdl build/lef/$$cell.lef build/verilog/$$cell.v cells/$$cell/; \
	done

# ==============================================================================
# Checks
# ==============================================================================

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q

signoff: views
	signoff run $(CONFIG)

test: views
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG)

clean:
	rm -rf build
