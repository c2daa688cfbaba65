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

.PHONY: all netlist logic sch tran test signoff plots clean

all: netlist logic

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
#  Benches
# --------------------------------------------------------------------------

sch: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(AT_TEMP)

tran: all
	signoff sim $(CONFIG) convert --corner $(CORNER) --at iin=$(IIN) --at rng=$(RANGE_$(RANGE)) $(AT_TEMP)

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# Datasheet plot from the linearity runs of the last signoff run
LINEARITY_RUNS := $(BUILD)/signoff/heron/spec/linearity

plots:
	python3 tools/plot_linearity.py doc/linearity.png \
	  $(foreach corner,tt slow fast,$(corner)=$(LINEARITY_RUNS)/$(corner)/post.log)

clean:
	rm -rf $(BUILD)
