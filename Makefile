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

# Checked while the Makefile is read, so a wrong kit, platform or table stops
# make with one line before anything is written
ifeq ($(filter clean,$(MAKECMDGOALS)),)

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set)
endif
ifeq ($(wildcard $(MAGICRC)),)
$(error $(MAGICRC) is missing)
endif

VENV_KEY := $(firstword $(shell sha256sum pyproject.toml))
ifneq ($(shell cat .venv/installed 2> /dev/null),$(VENV_KEY))
$(info make: setting up .venv)
VENV_STATUS := $(shell rm -rf .venv && $(HOST_PYTHON) -m venv .venv >&2 \
    && .venv/bin/pip install --quiet --disable-pip-version-check -e '.[test]' >&2 \
    && echo $(VENV_KEY) > .venv/installed && echo ok)
ifneq ($(VENV_STATUS),ok)
$(error setting up .venv with $(HOST_PYTHON) failed)
endif
endif

PLATFORM_ERROR := $(shell message=$$($(PYTHON) -m undel.tech 2>&1 > /dev/null) \
    || echo "$${message:-undel.tech failed with no message}")
ifneq ($(strip $(PLATFORM_ERROR)),)
$(error $(PLATFORM_ERROR))
endif

endif

# ==============================================================================
# Views
# ==============================================================================

views: $(GDS) $(CDL) $(LEF) $(VERILOG)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m undel.build gds $* --out $@

build/cdl/%.cdl: $(SOURCES)
	$(PYTHON) -m undel.build cdl $* --out $@

build/verilog/%.v: $(SOURCES)
	$(PYTHON) -m undel.build verilog $* --out $@

build/lef/%.lef: build/gds/%.gds scripts/lef.tcl
	@mkdir -p build/lef
	UNDEL_CELL=$* UNDEL_GDS=$< UNDEL_LEF=$@ UNDEL_CLASS=$(if $(filter undel__tap_%,$*),welltap,core) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) scripts/lef.tcl < /dev/null > build/lef/$*.log 2>&1 \
	    || { tail -5 build/lef/$*.log >&2; exit 1; }

# Copies freshly built views over the committed ones
update-views: views
	for cell in $(CELLS); do \
	    mkdir -p cells/$$cell; \
	    cp build/cdl/$$cell.cdl build/lef/$$cell.lef build/verilog/$$cell.v cells/$$cell/; \
	done

# ==============================================================================
# Checks
# ==============================================================================

pytest:
	$(PYTHON) -m pytest -q

signoff: views
	signoff run $(CONFIG)

test: views
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG)

clean:
	rm -rf build
