# ==============================================================================
# Makefile -- build, simulate and sign off keen-hold
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK      ?= sky130A
export PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC)
PYTHON   ?= python3
CONFIG   := signoff/keen-hold.toml

LEAVES   := ota boostp boostn cmfb bias tgsw tgsw_input tgsw_level cmp clkgen
SIM      := $(LEAVES:%=build/xschem/%.spice)
LVS      := $(LEAVES:%=build/lvs/%.spice)

.PHONY: all netlists seq test unit signoff main tgsw-sweep crossings clean

all: netlists seq

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

netlists: $(SIM) $(LVS)

# Simulation netlist keeps the wire-load capacitors
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@

# LVS netlist drops everything marked lvs_ignore
build/lvs/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_subckt 1; set lvs_ignore 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------

seq: build/seq/seq.vvp

build/seq/seq.vvp: rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: all unit signoff

# Whole IP at the typical corner
main: all
	signoff sim $(CONFIG) function --corner tt

# ------------------------------------------------------------------------------
# Recorded sweeps
# ------------------------------------------------------------------------------

# The record is written only when the run succeeds, and its first line
# names the command.
tgsw-sweep: build/xschem/tgsw.spice
	@mkdir -p build/sweep doc/records
	signoff sim $(CONFIG) tgsw_ron --corner ss_n40 --out build/sweep/tgsw > build/sweep/tgsw_ron.txt
	{ echo "# make tgsw-sweep CONFIG=$(CONFIG)"; cat build/sweep/tgsw_ron.txt; } > doc/records/tgsw_ron_ss_n40.txt

# Outside CI. Each block's shortest bench runs once at each range crossing of
# crossings/crossings.toml, two at a time, and the record lists the misses.
crossings: all
	crossings/run.sh

clean:
	rm -rf build
