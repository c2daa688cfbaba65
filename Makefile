# ==========================================================================
#  Makefile -- heron-current build, benches and checks
# ==========================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2
export PDK_ROOT PDK

CORNER ?= tt
TEMP   ?=
RANGE  ?= hi
IIN    ?= 2u
BENCH  ?= ota_ac comparator down_shifter flip_control switch

BUILD    := build
KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard sch/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
RTL      := rtl/heron_synchronizer.sv rtl/heron_flip_counter.sv rtl/heron_frame.sv rtl/heron_logic.sv
CONFIG   := signoff/heron.toml

RANGE_hi := 1
RANGE_lo := 0
AT_TEMP  := $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all setup netlist logic sch tran overrange test signoff plots budget clean \
        model model-records flow datasheet negative schematics

all: netlist logic layout

# --------------------------------------------------------------------------
#  Python packages of the tests
# --------------------------------------------------------------------------

setup:
	@python3 -c 'import pytest' 2>/dev/null || \
	  python3 -m pip install --quiet --disable-pip-version-check pytest

# --------------------------------------------------------------------------
#  Netlists from the xschem leaves
# --------------------------------------------------------------------------
# xschem exits without a netlist when HOME has no .xschem folder, and when
# many start in one second unless undo is kept in memory.

netlist: $(NETLISTS)

$(BUILD)/netlist/%.spice: sch/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# The flip-control cells are written by tools/schematics/flip_control.py
# from its device tables; the schematics are committed.
schematics:
	python3 tools/schematics/flip_control.py

# --------------------------------------------------------------------------
#  Logic for co-simulation and for transistor-level power
# --------------------------------------------------------------------------

logic: $(BUILD)/logic/heron_logic.vvp $(BUILD)/logic/heron_logic_gates.spice

$(BUILD)/logic/heron_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s heron_logic -o $@ $(RTL)

$(BUILD)/logic/typ.lib: $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	@mkdir -p $(@D)
	cp $< $@

$(BUILD)/logic/heron_logic.json: $(RTL) rtl/synth_gates.ys $(BUILD)/logic/typ.lib
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic/synth.log -s rtl/synth_gates.ys

$(BUILD)/logic/heron_logic_gates.spice: $(BUILD)/logic/heron_logic.json tools/gates2spice.py
	python3 tools/gates2spice.py $< $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

# --------------------------------------------------------------------------
#  Drawn core: layout, DRC, LVS and extraction
# --------------------------------------------------------------------------
# The core netlist holds the three leaves, so it is rewritten when any of
# them changes.

PYTHON_EXE ?= python3
CORE_CELLS := ota hourglass_switch tswitch capacitor_bank

.PHONY: layout pex

layout: $(BUILD)/gds/heron_core.gds

# IHP's PCell library writes a module of a fixed name into the temporary
# folder and removes it again, so two builds at once collide. Each build
# folder gets its own.
$(BUILD)/gds/heron_core.gds: layout/heron_core.py
	@mkdir -p $(@D)/tmp
	TMPDIR=$(abspath $(@D))/tmp $(PYTHON_EXE) layout/heron_core.py $@

$(BUILD)/netlist/heron_core.spice: $(CORE_CELLS:%=sch/%.sch)

pex: layout $(BUILD)/netlist/heron_core.spice
	signoff run signoff/heron_core.toml
	signoff extract signoff/heron_core.toml heron_core

# --------------------------------------------------------------------------
#  Benches
# --------------------------------------------------------------------------

sch: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(AT_TEMP)

tran: all
	signoff sim $(CONFIG) convert --corner $(CORNER) --at iin=$(IIN) --at rng=$(RANGE_$(RANGE)) $(AT_TEMP)

# Over-range and range change at every corner, beyond the typical runs of CI
overrange: all
	for corner in tt slow fast; do \
	  signoff sim $(CONFIG) overrange --corner $$corner --at scale=2,4 \
	    --out $(BUILD)/overrange/$$corner || exit 1; \
	  signoff sim $(CONFIG) range_change --corner $$corner \
	    --out $(BUILD)/range_change/$$corner || exit 1; \
	done

# Negative transfer at every corner, the linearity runs with every current
# turned round; the table goes into doc/negative_transfer.rst
NEGATIVE := $(BUILD)/negative
NEGATIVE_POINTS := 50e-9 100e-9 200e-9 500e-9 1e-6 2e-6 5e-6

# The three corners run side by side in one signoff sim, each as one
# ngspice run. signoff sim exits with 1 when a row is missed, and the
# linearity row is fitted to negative rates here, so a miss of that row
# alone is a result; any other failure, or a run that gave no value, stops
# the target.
negative: all
	mkdir -p $(NEGATIVE)
	signoff sim $(CONFIG) linearity --corner tt,slow,fast --at polarity=-1 --samples 0 \
	  --out $(NEGATIVE)/sim > $(NEGATIVE)/sim.log 2>&1; status=$$?; cat $(NEGATIVE)/sim.log; \
	if grep -q -i "no value\|error" $(NEGATIVE)/sim.log; then exit 1; fi; \
	if [ $$status -ne 0 ] && ! grep -q "^row linearity, missed" $(NEGATIVE)/sim.log; then exit 1; fi
	for corner in tt slow fast; do \
	  runs=$(NEGATIVE)/sim/spec/linearity/$${corner}_polarity_-1.0; index=0; points=; \
	  [ -d $$runs ] || { echo "negative: no runs in $$runs" >&2; exit 1; }; \
	  for current in $(NEGATIVE_POINTS); do \
	    points="$$points -$$current=$$runs/flips_$$index"; index=$$((index + 1)); \
	  done; \
	  python3 tools/gainfit.py linearity --opposite=5e-6=$$runs/flips_7 -- $$points \
	    > $(NEGATIVE)/$$corner.txt || exit 1; \
	done
	python3 tools/transfer_table.py --run "$(RUN)" --out doc/negative_transfer.rst \
	  $(foreach corner,tt slow fast,$(corner)=$(NEGATIVE)/$(corner).txt)

# --------------------------------------------------------------------------
#  Real-number model
# --------------------------------------------------------------------------
# make model fits the model at one corner from its block simulations and
# compares it with the transistors. make model-records runs the long
# records from the fitted values of the last signoff run, or of make model
# where signoff has not run.

SIGNOFF_RUN  := $(BUILD)/signoff/heron/spec
MODEL_BLOCKS  = $(firstword $(wildcard $(SIGNOFF_RUN)/model/$(1)/blocks.json) \
                $(BUILD)/model/$(1)/spec/model/$(1)/blocks.json)

model: all
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(BUILD)/model/$(CORNER)

model-records:
	python3 tools/model_records.py --out $(BUILD)/model/records \
	  $(foreach corner,tt slow fast,$(corner)=$(call MODEL_BLOCKS,$(corner)))

# --------------------------------------------------------------------------
#  Stock OpenROAD flow of heron_logic
# --------------------------------------------------------------------------
# Outputs stay in build/flow. Every run starts the flow afresh.

flow:
	python3 tools/flow.py

# --------------------------------------------------------------------------
#  Datasheet
# --------------------------------------------------------------------------
# The results tables and plots come from the last signoff run and the
# model records. RUN names that run in the tables.

RUN ?= signoff run of $(shell git rev-parse --short HEAD 2>/dev/null || echo this tree)

datasheet: model-records
	@python3 -c 'import matplotlib' 2>/dev/null || \
	  python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 tools/datasheet.py --run "$(RUN)" --signoff $(BUILD)/signoff \
	  --records $(BUILD)/model/records --template doc/datasheet.in.rst \
	  --out doc/datasheet.rst --plots doc

test: setup all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# Datasheet plot from the linearity runs of the last signoff run
LINEARITY_RUNS := $(BUILD)/signoff/heron/spec/linearity

plots:
	@python3 -c 'import matplotlib' 2>/dev/null || \
	  python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 tools/plot_linearity.py doc/linearity.png \
	  $(foreach corner,tt slow fast,$(corner)=$(LINEARITY_RUNS)/$(corner)/post.log)

# ngspice time of the last signoff run, bench by bench
budget:
	python3 tools/simtime.py $(BUILD)/signoff/heron/spec

clean:
	rm -rf $(BUILD)
