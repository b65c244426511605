# ----------------------------------------------------------------------
# Makefile  Tables, netlists, layout, extraction, tests and sign-off
# ----------------------------------------------------------------------
PYTHON   ?= python3
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
KIT      ?= sky130
DESIGN   := designs/qmixer.toml
BUILD    := build/$(KIT)/qmixer
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
SIZER    := $(PYTHON) -m nickel_sizer.cli

.PHONY: all tables bench-tables probe-tables netlists layout extract test signoff clean

all: netlists layout extract

# ---- Lookup tables ----------------------------------------------------------
TABLE_KITS    := sky130 sg13g2
TABLE_SOURCES := $(addprefix nickel_sizer/,kits.py spice.py sweep.py rawfile.py)

tables: $(foreach kit,$(TABLE_KITS),build/tables/$(kit)/swept)

build/tables/%/swept: kits/%.toml $(TABLE_SOURCES)
	rm -f $@
	$(SIZER) sweep --kit $*
	touch $@

bench-tables:
	$(PYTHON) -m nickel_sizer.bench_tables --kit sky130 --device nmos --corner tt

probe-tables: tables
	$(PYTHON) -m nickel_sizer.probe_tables

# ---- Netlists -------------------------------------------------------------
netlists: views/sky130/qmixer.spice

views/sky130/qmixer.spice: $(DESIGN) kits/sky130.toml $(wildcard nickel_sizer/*.py)
	$(SIZER) netlist $(DESIGN) --kit sky130

# ---- Layout ---------------------------------------------------------------
layout: $(BUILD)/qmixer.gds

$(BUILD)/sizes.tcl: $(DESIGN) kits/sky130.toml $(wildcard nickel_sizer/*.py)
	$(SIZER) layout $(DESIGN) --kit sky130 -o $@

$(BUILD)/qmixer.gds: $(BUILD)/sizes.tcl $(filter-out layout/magic/extract.tcl,$(wildcard layout/magic/*.tcl))
	cd $(BUILD) && $(MAGIC) $(CURDIR)/layout/magic/qmixer.tcl < /dev/null

# ---- Extraction -----------------------------------------------------------
extract: $(BUILD)/qmixer_pex.spice

$(BUILD)/qmixer_magic.spice: $(BUILD)/qmixer.gds layout/magic/extract.tcl
	rm -f $@
	cd $(BUILD) && $(MAGIC) $(CURDIR)/layout/magic/extract.tcl < /dev/null
	@test -s $@ || { echo "$@: Magic wrote no netlist" >&2; exit 1; }

$(BUILD)/qmixer_pex.spice: $(BUILD)/qmixer_magic.spice views/sky130/qmixer.spice
	$(SIZER) extract $< --kit sky130 --schematic views/sky130/qmixer.spice -o $@

# ---- Tests and sign-off ---------------------------------------------------
test: tables
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/qmixer_sky130.toml

clean:
	rm -rf build
