# SOLACE build and test

BUILD := build
SOURCES := rtl/solace_ctrl.sv bench/cosim/solace_ctrl_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim decks demo test unit signoff clean

all: cosim decks

# Control logic compiled for ngspice d_cosim (Icarus)
cosim: $(BUILD)/solace_ctrl

$(BUILD)/solace_ctrl: $(SOURCES)
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s solace_ctrl_cosim $(SOURCES)

# Generated bench decks
decks: bench/residue.sp

bench/residue.sp: bench/residue_deck.tcl
	tclsh bench/residue_deck.tcl $@

# One conversion run at typical, printing its codes
demo: all
	signoff sim signoff/solace.toml convert --corner tt

# Unit tests of the bench measurements, then the whole sign-off
test: unit signoff

unit:
	tclsh tests/run.tcl

signoff: all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
