# ----------------------------------------------------------------------------
# Makefile  builds and checks the Loden regulator
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD    := build

LEAVES   := loden_bias loden_ea loden_pass loden_comp loden_div
NETLISTS := $(patsubst %,$(BUILD)/%.spice,$(LEAVES)) $(BUILD)/loden_trim.spice

.PHONY: all netlists setup test unit signoff blocks crossings logic flow layout layout-png clean

all: netlists

# ----------------------------------------------------------------------------
# Set-up and checks
# ----------------------------------------------------------------------------
# The EDA tools (xschem, Yosys, ngspice, OpenROAD, signoff) come with the
# machine and the process kit under PDK_ROOT; setup adds the distribution
# packages.

APT_PACKAGES := make tcl8.6 tcllib coreutils

setup:
	@for tool in xschem yosys ngspice magic netgen openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	@test -d $(PDK_ROOT)/$(PDK) || { echo "no $(PDK) under $(PDK_ROOT)"; exit 1; }
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES)

test: unit signoff

unit:
	tclsh tests/all.tcl

# Every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done

netlists: $(NETLISTS) $(patsubst %,$(BUILD)/corner_%.spice,tt ss ff)

# Every testbench at the crossings outside the five corners, outside CI;
# writes doc/crossings.rst
crossings: netlists layout
	tclsh tools/crossings.tcl

# Block testbenches at tt, outside CI
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)

blocks: netlists
	@for deck in $(BLOCK_BENCHES); do \
	  echo "== $$deck"; ngspice -b $$deck 2>&1 | grep -E '^[a-z_0-9]+ *= ' || exit 1; done

# ----------------------------------------------------------------------------
# Leaf schematics
# ----------------------------------------------------------------------------
# Each leaf is netlisted as a .subckt whose ports follow the order of its pin
# instances. Runs share one undo store in memory, because xschem's file undo
# collides when several start in the same second.

$(BUILD)/%.spice: cells/%.sch | $(BUILD)
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# ----------------------------------------------------------------------------
# Trim logic, synthesised and written as SPICE over the kit's cells
# ----------------------------------------------------------------------------

$(BUILD)/loden_trim.spice: rtl/loden_trim.sv tools/synth_trim.tcl tools/gates_to_spice.tcl | $(BUILD)
	mkdir -p $(BUILD)/trim
	TMPDIR=/tmp yosys -q -c tools/synth_trim.tcl
	tclsh tools/gates_to_spice.tcl $(BUILD)/trim/loden_trim.v $@

# Trim logic testbenches in Icarus on the RTL and the gate netlist, outside
# signoff; logs go to build/logic/
logic: $(BUILD)/loden_trim.spice
	tclsh benches/logic/logic_bench.tcl -dir $(BUILD)/logic

# Stock OpenROAD flow on the trim logic, in build/flow
flow:
	tclsh flow/flow.tcl -work $(BUILD)/flow

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------
# layout/CELL.tcl draws CELL from the kit's generated devices into
# build/layout/CELL/, which holds CELL.mag, the device cells beside it and
# CELL.gds. layout-png draws doc/CELL_layout.png from that GDS.

LAYOUTS    := loden_bias loden_ea
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3

layout: $(foreach cell,$(LAYOUTS),$(BUILD)/layout/$(cell)/$(cell).mag)

layout-png: $(foreach cell,$(LAYOUTS),doc/$(cell)_layout.png)

# Magic reads its console after a failing script, so it gets no input and
# the rule checks for the view itself.
define layout_rules
$(BUILD)/layout/$(1)/$(1).mag: layout/$(1).tcl
	rm -rf $(BUILD)/layout/$(1)
	magic -dnull -noconsole -rcfile $(MAGICRC) $$< </dev/null
	@test -s $$@ || { echo "magic wrote no layout for $(1)"; exit 1; }

doc/$(1)_layout.png: $(BUILD)/layout/$(1)/$(1).mag tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $(1)
endef

$(foreach cell,$(LAYOUTS),$(eval $(call layout_rules,$(cell))))

# ----------------------------------------------------------------------------
# Model corners for block testbenches
# ----------------------------------------------------------------------------

$(BUILD)/corner_%.spice: | $(BUILD)
	echo ".lib $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice $*" > $@

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
