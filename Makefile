# ==============================================================================
# Makefile    build, netlist and sign-off of ilinlog-biquad
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLIST  := build/netlist
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
CONFIGS  := $(wildcard signoff/*.toml)

.PHONY: all netlist rtl test crossings clean

all: netlist rtl

# ------------------------------------------------------------------------------
# Leaf cells, netlisted from their schematics
# ------------------------------------------------------------------------------

netlist: $(CELLS:%=$(NETLIST)/%.spice)

# xschem needs its user folder even under an empty HOME
$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(NETLIST) -N $*.spice $< >$(NETLIST)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Sequencer, compiled for d_cosim
# ------------------------------------------------------------------------------

rtl: build/rtl/wake_sequencer.vvp

build/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# ------------------------------------------------------------------------------
# Crossings of the ranges, run once outside CI
# ------------------------------------------------------------------------------

# Each block's shortest bench at the corners where the process, supply,
# temperature and passive extremes pull against each other. The results are
# recorded in the design notes.
CROSSINGS       := ss_cold_low,ff_hot_lowvdd,ff_hot_high,ss_hot_high
CROSSING_BENCHES := startup cmfb_loop response cmrr distortion wakeup

crossings: netlist rtl
	@mkdir -p build/crossings
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) \
	    --corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings/runs \
	    2>&1 | tee build/crossings/crossings.log

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: netlist rtl
	tests/run_tests.sh
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done
