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
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup all netlists arrays rtl tests signoff test filter correct block clean

all: netlists arrays rtl

setup:
	bash scripts/setup.sh

# ------------------------------------------------------------------------------
# Leaf cells from xschem
# ------------------------------------------------------------------------------

netlists: $(CELL_NETS)

$(NETLISTS)/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(NETLISTS) $$HOME/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(NETLISTS) -N $*.spice $< >$(NETLISTS)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; exit 1; }

# ------------------------------------------------------------------------------
# Capacitor arrays and the sequencer
# ------------------------------------------------------------------------------

arrays: $(ARRAYS)

$(ARRAYS) &: design/caps.tcl scripts/gen_caps.tcl
	@mkdir -p $(BUILD)/spice
	tclsh scripts/gen_caps.tcl design/caps.tcl $(BUILD)/spice

rtl: $(BUILD)/rtl/seq.vvp

$(BUILD)/rtl/seq.vvp: rtl/seq.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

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
	$(MAKE) signoff

# Whole filter at the typical corner
filter: setup
	@echo "make filter: the response bench of the whole filter with seq (250 clock"
	@echo "periods, six tones) at tt, one ngspice run of about 5 minutes"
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
