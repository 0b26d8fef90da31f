# ------------------------------------------------------------------------------
# Makefile
# Undel library flow
# ------------------------------------------------------------------------------

SHELL      := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PYTHON     := .venv/bin/python
HOST_PYTHON ?= python3
CELLS       = undel__inv_2 undel__clkbuf_4 undel__dly2_1 undel__dly4_1 undel__div2_1 undel__tap_1
LOGIC_CELLS = undel__div2_1 undel__inv_2 undel__clkbuf_4 undel__dly2_1 undel__dly4_1
FLOP_CELLS  = undel__div2_1
CORNERS     = tt ss
MAGICRC     = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES    := $(shell find undel -name '*.py') tech/sky130hs.toml spec/sizing.toml
CONFIG     := signoff/undel.toml

GDS        := $(CELLS:%=build/gds/%.gds)
CDL        := $(CELLS:%=build/cdl/%.cdl)
LEF        := $(CELLS:%=build/lef/%.lef)
VERILOG    := $(CELLS:%=build/verilog/%.v)
LIBERTY_tt := build/lib/undel__tt_025C_1v80.lib
LIBERTY_ss := build/lib/undel__ss_100C_1v60.lib
LIBERTY    := $(foreach corner,$(CORNERS),$(LIBERTY_$(corner)))
EXTRACTED  := build/extracted/done
BENCH      := build/targets/delay.sp build/targets/targets.toml
CELL_LEF   := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)
SIZE_TABLES := $(CORNERS:%=build/sizes/%.toml)
BLOCK      := build/block/6_final.odb build/block/6_final.gds build/block/6_final.def
BLOCK_REPORT := build/block/README.md
ABUTS      := build/abuts/abuts.toml

.PHONY: all views characterise block test pytest signoff update-views clean

all: views block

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

views: $(GDS) $(CDL) $(LEF) $(LIBERTY) $(VERILOG) $(BENCH) $(ABUTS)

# Every device size run at each corner, so that a cell whose sizes a
# corner's models reject is refused before any of its views is written
build/sizes/%.toml: spec/sizing.toml undel/sizes.py undel/models.py undel/cell.py $(wildcard undel/cells/*.py)
	$(PYTHON) -m undel.sizes --corner $* --out $@ --report-only

SIZES_ARGS := $(SIZE_TABLES:%=--sizes %)

build/gds/%.gds: $(SOURCES) $(SIZE_TABLES)
	$(PYTHON) -m undel.build gds $* $(SIZES_ARGS) --out $@

build/cdl/%.cdl: $(SOURCES) $(SIZE_TABLES)
	$(PYTHON) -m undel.build cdl $* $(SIZES_ARGS) --out $@

build/verilog/%.v: $(SOURCES) $(SIZE_TABLES) $(LIBERTY_tt) spec/targets.toml
	$(PYTHON) -m undel.build verilog $* $(SIZES_ARGS) --liberty $(LIBERTY_tt) \
	    --targets spec/targets.toml --out $@

build/lef/%.lef: build/gds/%.gds scripts/lef.tcl
	@mkdir -p build/lef
	UNDEL_CELL=$* UNDEL_GDS=$< UNDEL_LEF=$@ UNDEL_CLASS=$(if $(filter undel__tap_%,$*),welltap,core) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) scripts/lef.tcl < /dev/null > build/lef/$*.log 2>&1 \
	    || { tail -5 build/lef/$*.log >&2; exit 1; }

# hs cells whose edges come closest to the edge band, for the abutment check
$(ABUTS): $(GDS) tech/sky130hs.toml
	$(PYTHON) -m undel.neighbours $(GDS) --out $@

# ==============================================================================
# Extraction and characterisation
# ==============================================================================

# Magic extracts from the committed schematics, so run update-views after a
# change of sizes and before trusting the tables
$(EXTRACTED): $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) $(CONFIG) scripts/extract.sh
	scripts/extract.sh $(CONFIG) $(@D) $(CELLS)
	touch $@

# One ngspice session for each cell and corner, each in its own folder, and
# one more for each flop's constraint searches, listed first as the longest
define characterisation
build/char/$(1)/%/result.json: $(EXTRACTED) $(SOURCES) $(CONFIG)
	$$(PYTHON) -m undel.char run $$* --corner $(1) --netlist build/extracted/$$*.spice \
	    --folder build/char/$(1)/$$*

build/constraints/$(1)/%/result.json: $(EXTRACTED) $(SOURCES) $(CONFIG)
	$$(PYTHON) -m undel.char constraints $$* --corner $(1) --netlist build/extracted/$$*.spice \
	    --folder build/constraints/$(1)/$$*

$$(LIBERTY_$(1)): $(FLOP_CELLS:%=build/constraints/$(1)/%/result.json) \
        $(LOGIC_CELLS:%=build/char/$(1)/%/result.json) $(LEF)
	$$(PYTHON) -m undel.char liberty --corner $(1) --cells $(CELLS) --out $$@ \
	    $(FLOP_CELLS:%=--constraints build/constraints/$(1)/%/result.json) \
	    $(LOGIC_CELLS:%=build/char/$(1)/%/result.json)
endef
$(foreach corner,$(CORNERS),$(eval $(call characterisation,$(corner))))

characterise: $(LIBERTY)

# Delay bench and specification rows from the targets
$(BENCH) &: spec/targets.toml $(SOURCES)
	$(PYTHON) -m undel.delaybench --targets spec/targets.toml \
	    --deck build/targets/delay.sp --rows build/targets/targets.toml

# ==============================================================================
# Block
# ==============================================================================

# The block reads the committed LEF and tt Liberty, which the rebuilt check
# holds equal to the built ones, so it runs beside characterisation
$(BLOCK) &: $(wildcard block/*.v block/*.sdc block/*.mk block/*.tcl) $(GDS) $(CELL_LEF) \
        lib/undel__tt_025C_1v80.lib undel/block.py
	$(PYTHON) -m undel.block run --folder build/block --lef $(CELL_LEF) \
	    --lib lib/undel__tt_025C_1v80.lib --gds $(GDS)

$(BLOCK_REPORT): $(BLOCK) block/constraint.sdc
	$(PYTHON) -m undel.block report --folder build/block --out $@

block: $(BLOCK) $(BLOCK_REPORT)

# Copies freshly built views over the committed ones. The schematics go
# first, because extraction matches the layout against the committed ones.
update-views: $(CDL)
	for cell in $(CELLS); do mkdir -p cells/$$cell; cp build/cdl/$$cell.cdl cells/$$cell/; done
	$(MAKE) views
	for cell in $(CELLS); do cp build/lef/$$cell.lef build/verilog/$$cell.v cells/$$cell/; done
	mkdir -p lib
	cp $(LIBERTY) lib/
	cp build/targets/delay.sp benches/delay.sp
	cp build/targets/targets.toml signoff/targets.toml
	cp $(ABUTS) signoff/abuts.toml
	$(MAKE) block
	cp $(BLOCK_REPORT) block/README.md

# ==============================================================================
# Checks
# ==============================================================================

pytest:
	$(PYTHON) -m pytest -q

signoff: views block
	signoff run $(CONFIG)

test: views block
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG)

clean:
	rm -rf build
