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

# xschem writes into $HOME/.xschem, and HOME may be empty or read-only
ifneq ($(shell [ -n "$(HOME)" ] && [ -w "$(HOME)" ] && echo writable),writable)
export HOME := $(CURDIR)/build/home
endif

# build/bin/python3 links Debian's interpreter, so that the Makefile and the
# benches' post commands (python3 measure/...) run one Python with its numpy,
# ahead of any user shim
SYSTEM_PYTHON := /usr/bin/python3
PACKAGES      := python3-numpy python3-pytest
export PATH   := $(CURDIR)/build/bin:$(PATH)

LEAVES   := ota boostp boostn cmfb bias tgsw bootsw tgsw_level cmp clkgen
SIM      := $(LEAVES:%=build/xschem/%.spice)
LVS      := $(LEAVES:%=build/lvs/%.spice)

MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN     := ota boostp boostn
GDS       := $(DRAWN:%=build/layout/%.gds)
CORE      := signoff/ota_gb.toml

.PHONY: all setup packages netlists fixtures seq seq-bench seq-reset seq-flow layout layout-png plots test unit \
        signoff main tgsw-sweep gain-spread size-ota crossings model-spectrum model-ramp model-fault clean

all: setup netlists fixtures seq layout

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: build/bin/python3
	@mkdir -p $(HOME)/.xschem

build/bin/python3:
	@mkdir -p $(@D)
	ln -sf $(SYSTEM_PYTHON) $@

# Missing Debian packages are installed when make runs as root and named
# otherwise.
packages: setup
	@$(SYSTEM_PYTHON) -c 'import numpy, pytest' 2>/dev/null || { \
	  [ "$$(id -u)" -eq 0 ] || { \
	    echo "error: $(SYSTEM_PYTHON) with numpy and pytest is needed; as root, run apt-get install $(PACKAGES)" >&2; \
	    exit 1; }; \
	  echo "apt-get install $(PACKAGES)"; \
	  export DEBIAN_FRONTEND=noninteractive; \
	  apt-get update -qq && apt-get install -y -qq --no-install-recommends $(PACKAGES) > /dev/null; }
	@$(SYSTEM_PYTHON) -c 'import numpy, pytest'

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

# The bias generator stays a schematic beside the drawn core, so its benches
# include it as a plain subcircuit.
fixtures: build/fixture/bias.spice

build/fixture/bias.spice: build/xschem/bias.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< > $@
	@grep -q '^\.subckt bias ' $@

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

layout: $(GDS)

# Magic ends a failed script without an error status, so the GDS is removed
# first and must exist afterwards.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

layout-png: doc/plots/core_layout.png

doc/plots/core_layout.png: doc/plots/layout_png.py $(GDS)
	$(PYTHON_EXE) doc/plots/layout_png.py $@ $(GDS)

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------

# Outside CI. plots.py starts its own runs under build/plots, two at a time,
# and draws with Debian's matplotlib. MODEL_SPECTRUM names the model's
# spectrum of make model-spectrum.
PLOT_PYTHON    := /usr/bin/python3
MODEL_SPECTRUM ?= build/model/spectrum_tt.txt
XVFB           := xvfb-run -a -s "-screen 0 1600x1000x24"

plots: all layout-png build/plots/ota_schematic.png $(MODEL_SPECTRUM)
	$(PLOT_PYTHON) doc/plots/plots.py --out doc/plots --schematic build/plots/ota_schematic.png \
		--model-spectrum $(MODEL_SPECTRUM)

# One curve and its runs alone, for example make plot-bootsw
plot-%: all
	$(PLOT_PYTHON) doc/plots/plots.py --out doc/plots --only $*

build/model/spectrum_%.txt:
	$(MAKE) model-spectrum

# xschem exits 0 when its export fails, so the picture is removed first and
# must exist afterwards.
build/plots/ota_schematic.png: xschem/ota.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	$(XVFB) xschem --rcfile $(XSCHEMRC) -q --tcl 'set undo_type memory; set dark_colorscheme 0' \
		--command 'xschem print png $(abspath $@) 1320 700 100 -390 1190 190; exit' $<
	@test -s $@

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------

seq: build/seq/seq.vvp

build/seq/seq.vvp: rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Sequencer testbench, reset test and flow
# ------------------------------------------------------------------------------

seq-bench:
	tb/seq_bench.sh

seq-reset:
	tb/seq_reset.sh

seq-flow:
	flow/seq_flow.sh

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: packages
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first fails.
signoff: all packages
	status=0; \
	signoff run $(CORE) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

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

gain-spread: all
	@mkdir -p build/spread doc/records
	signoff sim mismatch/spread.toml gain_error --corner tt -j 2 --out build/spread/run > build/spread/gain_error.txt
	{ echo "# make gain-spread"; cat build/spread/gain_error.txt; } > doc/records/gain_spread.txt

# ------------------------------------------------------------------------------
# Sizing of the gain-boosted core
# ------------------------------------------------------------------------------

# The record is written whether the search succeeds or fails, and its first
# line names the command. The budget counts cost evaluations.
BUDGET  ?= 480
WORKERS ?= 8
SEED    ?= 1

size-ota: $(SIM)
	@mkdir -p build/size doc/records
	$(PYTHON) size/size_ota.py --grid size/grid.txt --spec size/spec.txt --config $(CONFIG) \
		--budget $(BUDGET) --workers $(WORKERS) --seed $(SEED) --record doc/records/size_ota.txt \
		--command "make size-ota BUDGET=$(BUDGET) WORKERS=$(WORKERS) SEED=$(SEED)"

# ------------------------------------------------------------------------------
# Range crossings
# ------------------------------------------------------------------------------

# Outside CI. Each block's shortest bench runs once at each range crossing of
# crossings/crossings.toml, two at a time, and the record lists the misses.
crossings: all
	crossings/run.sh

# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------

# Outside CI. The model bench runs once at each corner whose parameters a
# record needs, and every record keeps the failures of its corners.
WORST    ?= ss_85
MODELSRC := model/hold_model.sv model/hold_tb.sv model/model_bench.py measure/model_params.py \
            $(wildcard benches/*.sp benches/fixtures/*.spice spice/*.spice)

build/model/%.params: $(SIM) $(GDS) build/seq/seq.vvp $(MODELSRC)
	@mkdir -p build/model
	signoff sim $(CONFIG) model --corner $* --out build/model/$*-run > build/model/$*-bench.txt
	cp build/model/$*-run/spec/model/$*/hold_model.params $@

# spectrum_CORNER.txt beside the record holds each bin in dBFS for plots
model-spectrum model-ramp: model-%: all
	@mkdir -p build/model doc/records
	status=0; { echo "# make model-$* WORST=$(WORST)"; \
	for corner in tt $(WORST); do \
	  echo "## $$corner"; \
	  if ! $(MAKE) --no-print-directory build/model/$$corner.params > build/model/$$corner-make.txt 2>&1; then \
	    echo "model bench failed:"; tail -4 build/model/$$corner-make.txt; status=1; continue; fi; \
	  grep "^model $$corner:" build/model/$$corner-bench.txt; \
	  $(PYTHON) model/long_record.py $(subst spectrum,sine,$*) --params build/model/$$corner.params \
	    --folder build/model/$*_$$corner $(if $(filter spectrum,$*),--write build/model/spectrum_$$corner.txt) \
	    2>&1 || status=1; \
	done; } > build/model/$*.txt; \
	cp build/model/$*.txt doc/records/model_$*.txt; cat build/model/$*.txt; exit $$status

# The planted bias fault, on a patched copy of the committed tree built from
# source, against the tree itself: model parameters at tt
model-fault: all
	@mkdir -p build/fault doc/records
	rm -rf build/fault/tree build/fault/clean build/fault/patched
	mkdir -p build/fault/tree
	git ls-files -z | xargs -0 tar -cf - | tar -xf - -C build/fault/tree
	patch -d build/fault/tree -p1 < tests/faults/bias_tail.patch
	$(MAKE) -C build/fault/tree all > build/fault/make.txt 2>&1
	status=0; { echo "# make model-fault"; \
	echo "## tree"; \
	signoff sim $(CONFIG) model --corner tt --out build/fault/clean 2>&1 || status=1; \
	cat build/fault/clean/spec/model/tt/hold_model.params 2>/dev/null; \
	echo "## tree with tests/faults/bias_tail.patch"; \
	(cd build/fault/tree && signoff sim $(CONFIG) model --corner tt --out ../patched) 2>&1 || status=1; \
	cat build/fault/patched/spec/model/tt/hold_model.params 2>/dev/null; \
	} > build/fault/model.txt; \
	cp build/fault/model.txt doc/records/model_fault_bias_tail.txt; cat build/fault/model.txt; exit $$status

clean:
	rm -rf build
