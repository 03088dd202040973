# ==============================================================================
# Makefile    build, netlist and sign-off of ilinlog-biquad
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLIST  := build/netlist
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
CONFIGS  := $(wildcard signoff/*.toml)

.PHONY: all netlist rtl test clean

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
# Tests and sign-off
# ------------------------------------------------------------------------------

test: netlist rtl
	tests/run_tests.sh
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done
