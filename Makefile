# ----------------------------------------------------------------------
# Makefile  Tables, netlists, layout, extraction, tests and sign-off
# ----------------------------------------------------------------------
SYSTEM_PYTHON ?= python3
VENV          := build/venv
PYTHON        := $(VENV)/bin/python
VENV_STAMP    := $(VENV)/installed
NEEDS_PYTHON  := $(shell sed -n 's/^requires-python *= *">= *\([0-9][0-9.]*\)".*/\1/p' pyproject.toml)
NEEDS_KITS    := sky130A ihp-sg13g2

# ---- Machine checks -----------------------------------------------------
# Each missing part stops make at once with one line, before any step runs.
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds the kits ($(NEEDS_KITS)))
endif
$(foreach kit,$(NEEDS_KITS),$(if $(wildcard $(PDK_ROOT)/$(kit)/.),,$(error PDK_ROOT=$(PDK_ROOT) holds no $(kit) kit)))
$(foreach tool,ngspice magic,$(if $(shell command -v $(tool) 2>/dev/null),,$(error $(tool) is not installed or not on PATH)))
ifeq ($(NEEDS_PYTHON),)
$(error pyproject.toml names no requires-python of the form ">=3.N")
endif
PYTHON_FOUND := $(shell $(SYSTEM_PYTHON) -c 'import sys; print("%d.%d.%d" % sys.version_info[:3])' 2>/dev/null | grep -xE '[0-9]+\.[0-9]+\.[0-9]+')
ifeq ($(PYTHON_FOUND),)
$(error $(SYSTEM_PYTHON) is not installed or gave no version; Python $(NEEDS_PYTHON) or newer is needed)
endif
ifneq ($(firstword $(shell printf '%s\n' $(NEEDS_PYTHON) $(PYTHON_FOUND) | sort -V)),$(NEEDS_PYTHON))
$(error $(SYSTEM_PYTHON) is Python $(PYTHON_FOUND), older than the $(NEEDS_PYTHON) that pyproject.toml names)
endif
endif

KIT      ?= sky130
DESIGN   := designs/qmixer.toml
BUILD    := build/$(KIT)/qmixer
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
SIZER    := $(PYTHON) -m nickel_sizer.cli

.PHONY: all venv views sizing-bench tables bench-tables probe-tables mismatch netlists layout \
        extract test signoff clean

all: netlists layout extract

# ---- Python environment ---------------------------------------------------
# Every Python step runs from build/venv, so the system Python needs neither
# NumPy nor pytest. The venv is made again when pyproject.toml changes.
venv: $(VENV_STAMP)

$(VENV_STAMP): pyproject.toml
	rm -f $@
	$(SYSTEM_PYTHON) -m venv --clear $(VENV) \
	    || { echo "make: $(SYSTEM_PYTHON) -m venv failed (on Debian the venv module is in python3-venv)" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# ---- Lookup tables ----------------------------------------------------------
TABLE_KITS    := sky130 sg13g2
TABLE_SOURCES := $(addprefix nickel_sizer/,kits.py spice.py sweep.py rawfile.py)

tables: $(foreach kit,$(TABLE_KITS),build/tables/$(kit)/swept)

build/tables/%/swept: kits/%.toml $(TABLE_SOURCES) | $(VENV_STAMP)
	rm -f $@
	$(SIZER) sweep --kit $*
	touch $@

bench-tables: $(VENV_STAMP)
	$(PYTHON) -m nickel_sizer.bench_tables --kit sky130 --device nmos --corner tt

probe-tables: tables
	$(PYTHON) -m nickel_sizer.probe_tables

# ---- Mismatch -------------------------------------------------------------
# Each kit file's generated section holds the Pelgrom coefficients of its
# devices. It is committed, so it is renewed only on request. The pair count
# and the seed are the defaults of nickel-sizer mismatch.
MISMATCH_KITS := $(addprefix mismatch-,$(TABLE_KITS))
.PHONY: $(MISMATCH_KITS)

mismatch: $(MISMATCH_KITS)

$(MISMATCH_KITS): mismatch-%: | $(VENV_STAMP)
	$(SIZER) mismatch --kit $*

# ---- Sizing and netlists ----------------------------------------------------
# The solver writes the sizes, the sized netlist and the prediction at once.
# The committed prediction is renewed only by make views, so that a build
# of a changed block is measured against the prediction that was committed.
SIZES      := $(BUILD)/sizes.json
PREDICTION := $(BUILD)/qmixer_prediction.csv

netlists: views/sky130/qmixer.spice

views: views/sky130/qmixer_prediction.csv

$(SIZES) views/sky130/qmixer.spice $(PREDICTION) &: $(DESIGN) kits/sky130.toml signoff/qmixer_sky130.limits.toml $(wildcard nickel_sizer/*.py) build/tables/sky130/swept | $(VENV_STAMP)
	$(SIZER) size $(DESIGN) --kit sky130

views/sky130/qmixer_prediction.csv: $(PREDICTION)
	cp $(PREDICTION) $@

sizing-bench: $(SIZES)
	$(PYTHON) -m nickel_sizer.sizing_bench $(SIZES) --corner tt

# ---- Layout ---------------------------------------------------------------
layout: $(BUILD)/qmixer.gds

# The row widths in sizes.tcl are chosen by the area estimate.
$(BUILD)/sizes.tcl: $(SIZES) kits/sky130.toml nickel_sizer/area.py nickel_sizer/layout.py | $(VENV_STAMP)
	$(SIZER) layout $(SIZES) --kit sky130 -o $@

$(BUILD)/qmixer.gds: $(BUILD)/sizes.tcl $(filter-out layout/magic/extract.tcl,$(wildcard layout/magic/*.tcl))
	cd $(BUILD) && $(MAGIC) $(CURDIR)/layout/magic/qmixer.tcl < /dev/null

# ---- Extraction -----------------------------------------------------------
extract: $(BUILD)/qmixer_pex.spice

$(BUILD)/qmixer_magic.spice: $(BUILD)/qmixer.gds layout/magic/extract.tcl
	rm -f $@
	cd $(BUILD) && $(MAGIC) $(CURDIR)/layout/magic/extract.tcl < /dev/null
	@test -s $@ || { echo "$@: Magic wrote no netlist" >&2; exit 1; }

$(BUILD)/qmixer_pex.spice: $(BUILD)/qmixer_magic.spice views/sky130/qmixer.spice | $(VENV_STAMP)
	$(SIZER) extract $< --kit sky130 --schematic views/sky130/qmixer.spice -o $@

# ---- Tests and sign-off ---------------------------------------------------
test: tables $(VENV_STAMP)
	$(PYTHON) -m pytest -q -rx tests

# The benches' post scripts call python3, which must be the venv's.
signoff: all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/qmixer_sky130.toml

# ---- Studies ----------------------------------------------------------------
# The attribution study runs 16 signoff sims on four cores, about 50 minutes.
# It takes the netlists as they were built and is kept out of all and CI.
.PHONY: attribution
attribution: $(VENV_STAMP)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIZER) attribution --cores 4

# The generator study draws 64 copies of the bias generator at three corners
# from the sizes as they were built, about 15 s on four jobs. Its table is
# committed, so it is run only on request and is kept out of all and CI.
GENERATOR_MC_JOBS ?= 4
.PHONY: generator-mc
generator-mc: $(VENV_STAMP)
	$(SIZER) generator-mc --sizes $(SIZES) --kit $(KIT) --design $(DESIGN) --jobs $(GENERATOR_MC_JOBS) \
	    --out $(BUILD)/generator_mc --report doc/generator_mc/qmixer_$(KIT).csv

# The design-space study sizes the core at each point of the grid below,
# three points at a time because the machine is shared. Its table and plot
# are committed, so it is run only on request and is kept out of all and CI.
EXPLORE_JOBS  ?= 3
EXPLORE_GM_ID ?= 8 14 20 22 23 24 24.5 25 26 27

# The drawn block, 136.94 um by 203.65 um inside its outline, with the same
# 2 um ring on every side that the estimate keeps
EXPLORE_DRAWN ?= 29266
.PHONY: explore
explore: build/tables/sky130/swept | $(VENV_STAMP)
	$(SIZER) explore $(DESIGN) --kit sky130 --gm-id $(EXPLORE_GM_ID) --jobs $(EXPLORE_JOBS) --drawn-um2 $(EXPLORE_DRAWN) -o doc/explore

# The area trials draw each size set of the case file in build/trials/NAME,
# one Magic run at a time, and set its outline beside the area estimate.
.PHONY: area-trials
area-trials: $(VENV_STAMP)
	$(PYTHON) -m nickel_sizer.area_trials tests/cases/area_trials.toml --out build/trials

clean:
	rm -rf build
