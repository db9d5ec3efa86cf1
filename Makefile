# ==============================================================================
# Makefile  --  builds, tests and signs off the Breqo filter
# ==============================================================================

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD     := build
NETLISTS  := $(BUILD)/netlists

CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETS := $(addprefix $(NETLISTS)/,$(addsuffix .spice,$(CELLS)))
ARRAYS    := $(BUILD)/spice/caps_b1.spice $(BUILD)/spice/caps_b2.spice
CORES     := $(BUILD)/spice/biquad_core_break.spice
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON    ?= $(or $(PYTHON_EXE),python3)
KLAYOUT   := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN     := ota biquad1
LAYOUTS   := $(addprefix $(BUILD)/layout/,$(addsuffix .gds,$(DRAWN)))
MERGED    := $(addprefix $(BUILD)/merged/,$(addsuffix .spice,$(DRAWN)))

.PHONY: setup all netlists arrays cores rtl layout merged layout-rules layout-rules-test coupling loads tests signoff test \
        filter correct block crossings crossing-ringdown clean plots im3-level spectrum budget

all: netlists arrays cores rtl layout merged

setup:
	bash scripts/setup.sh

# ------------------------------------------------------------------------------
# Leaf cells from xschem
# ------------------------------------------------------------------------------

netlists: $(CELL_NETS) $(NETLISTS)/ota_break.spice

# Each netlist keeps only its own subcircuit. xschem appends the cells that a
# schematic places, and those come from their own netlists, so a second copy
# in the combined netlist that every bench and LVS reads is cut off.
$(NETLISTS)/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(NETLISTS) $$HOME/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(NETLISTS) -N $*.spice $< >$(NETLISTS)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem found no symbol for a cell placed in $*"; exit 1; }
	sed -i '/^\.ends/q' $@

# The booster-break OTA is the drawn OTA with its booster gates on ports
$(NETLISTS)/ota_break.spice: $(NETLISTS)/ota.spice scripts/gen_ota_break.tcl
	tclsh scripts/gen_ota_break.tcl $< $@

# ------------------------------------------------------------------------------
# Capacitor arrays, the booster-break core and the sequencer
# ------------------------------------------------------------------------------

arrays: $(ARRAYS)

$(ARRAYS) &: design/caps.tcl scripts/gen_caps.tcl
	@mkdir -p $(BUILD)/spice
	tclsh scripts/gen_caps.tcl design/caps.tcl $(BUILD)/spice

cores: $(CORES)

$(BUILD)/spice/biquad_core_break.spice: spice/biquad_core.spice scripts/gen_break_core.tcl
	@mkdir -p $(BUILD)/spice
	tclsh scripts/gen_break_core.tcl $< $@

rtl: $(BUILD)/rtl/seq.vvp

$(BUILD)/rtl/seq.vvp: rtl/seq.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Drawn cells and the project's own layout rules
# ------------------------------------------------------------------------------

layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.py
	@mkdir -p $(BUILD)/layout
	$(KLAYOUT) -rd output=$@ -r $< >$(BUILD)/layout/$*.log 2>&1 || { cat $(BUILD)/layout/$*.log; exit 1; }
	@test -s $@ || { echo "no layout from $<"; exit 1; }

# biquad 1 places the OTA as drawn
$(BUILD)/layout/biquad1.gds: $(BUILD)/layout/ota.gds

# Magic's netlist with the parallel fingers of each device as one m-fold
# instance, which the whole-filter benches simulate (ngspice evaluates each
# finger of Magic's netlist on its own)
merged: $(MERGED)

$(BUILD)/merged/%.spice: $(BUILD)/extracted/%.spice scripts/merge.tcl tcl/breqo/merge.tcl
	@mkdir -p $(BUILD)/merged
	tclsh scripts/merge.tcl $< $@

layout-rules: $(LAYOUTS)
	@status=0; for cell in $(DRAWN); do \
	  $(PYTHON) layout/rules.py $(BUILD)/layout/$$cell.gds $$cell || status=1; \
	done; exit $$status

layout-rules-test:
	$(PYTHON) tests/layout_rules_test.py

doc/%_layout.png: $(BUILD)/layout/%.gds layout/png.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -r layout/png.py

doc/schematic_%.png: cells/%.sch scripts/schematic_png.tcl $(wildcard cells/*.sym)
	tclsh scripts/schematic_png.tcl $< $@

# Datasheet plots from the records in runs/plots (not part of CI)
plots:
	tclsh scripts/plots.tcl

# Long records of the real-number model at every corner (not part of CI),
# from the parameters in runs/model; each record is written, failures too
MODEL_CORNERS := tt slow_cold fast_hot
MODEL_FILES   := $(foreach corner,$(MODEL_CORNERS),runs/model/parameters_$(corner).txt)
RECORDS       := runs/model_records

im3-level:
	tclsh scripts/records.tcl im3 $(RECORDS)/im3_level.txt $(MODEL_FILES)

spectrum:
	@status=0; for corner in $(MODEL_CORNERS); do \
	  tclsh scripts/records.tcl spectrum $(RECORDS)/spectrum_$$corner.txt runs/model/parameters_$$corner.txt || status=1; \
	done; exit $$status

budget:
	tclsh scripts/records.tcl budget $(RECORDS)/budget.txt $(MODEL_FILES)

# Extracted net-pair coupling of biquad 1 against its bounds
coupling: $(BUILD)/layout/biquad1.gds arrays netlists
	signoff extract -D netlist= signoff/biquad1.toml biquad1
	tclsh scripts/coupling.tcl $(BUILD)/extracted/biquad1.spice

# Biquad 2's wire loads from the extracted biquad 1, less the wiring of the
# extracted OTA that biquad 2 simulates (rewrites spice/biquad2.spice)
loads: coupling $(BUILD)/extracted/ota.spice
	tclsh scripts/loads.tcl $(BUILD)/extracted/biquad1.spice $(BUILD)/extracted/ota.spice spice/biquad2.spice

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

tests:
	tclsh tests/all.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

test: setup
	$(MAKE) all
	$(MAKE) tests
	$(MAKE) layout-rules-test
	$(MAKE) layout-rules
	$(MAKE) coupling
	$(MAKE) signoff

# Whole filter at the typical corner
filter: setup
	@echo "make filter: the response bench of the whole filter with seq (201 clock"
	@echo "periods, six tones) at tt, one ngspice run of 5 to 12 minutes by machine"
	$(MAKE) all
	signoff sim signoff/breqo.toml response --corner tt --samples 0

# Simulation-in-the-loop capacitor correction (hours; not part of CI)
correct: all
	@mkdir -p runs/correct
	tclsh scripts/correct.tcl search b1 > runs/correct/b1.out 2>&1 & first=$$!; \
	tclsh scripts/correct.tcl search b2 > runs/correct/b2.out 2>&1 & second=$$!; \
	wait $$first && wait $$second
	tclsh scripts/correct.tcl gain
	tclsh scripts/gen_caps.tcl design/caps.tcl $(BUILD)/spice

clean:
	rm -rf $(BUILD)

# One block bench at one corner: make block BENCH=benches/block/ota_dc.sp CORNER=tt
CORNER ?= tt
block: all
	tclsh scripts/block.tcl $(BENCH) $(CORNER)

# Every block bench once at each corner crossing (not part of CI): runs/crossings
crossings: netlists arrays $(BUILD)/extracted/biquad1.spice
	tclsh scripts/crossings.tcl

# The whole-filter ring-down on the sign-off view at ss, 85 C and 1.14 V, the
# corner that slow_cold becomes at the hot end (not part of CI)
crossing-ringdown: all
	signoff sim signoff/breqo.toml ringdown --corner slow_cold --at temp=85 --samples 0 \
	  --out $(BUILD)/crossings/ringdown_slow_hot_low > runs/crossings/ringdown_slow_hot_low.txt

$(BUILD)/extracted/biquad1.spice: $(BUILD)/layout/biquad1.gds $(ARRAYS) $(CELL_NETS)
	signoff extract -D netlist= signoff/biquad1.toml biquad1

$(BUILD)/extracted/ota.spice: $(BUILD)/layout/ota.gds $(CELL_NETS)
	signoff extract -D netlist= signoff/ota.toml ota
