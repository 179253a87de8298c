# SOLACE build and test

BUILD := build
SOURCES := rtl/solace_ctrl.sv bench/cosim/solace_ctrl_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_DIR := $(BUILD)/signoff/solace.sim.convert/spec/convert/tt

.PHONY: all cosim decks layout plot demo crossings conductance test unit signoff clean

all: cosim decks layout

# Control logic compiled for ngspice d_cosim (Icarus)
cosim: $(BUILD)/solace_ctrl

$(BUILD)/solace_ctrl: $(SOURCES)
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s solace_ctrl_cosim $(SOURCES)

# Generated bench decks
decks: bench/residue.sp bench/stage.sp

bench/residue.sp: bench/residue_deck.tcl
	tclsh bench/residue_deck.tcl $@

bench/stage.sp: bench/residue_deck.tcl
	tclsh bench/residue_deck.tcl $@ stage

# Drawn blocks and the assembled stage, written as GDS by Magic from one script
LAYOUT_GDS := $(addprefix $(BUILD)/layout/,caparray.gds switches.gds ota.gds cmfb.gds cls_stage.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_GDS)

# Magic ends with status 0 after an error outside a block, so every GDS is also checked.
$(LAYOUT_GDS) &: $(wildcard layout/*.tcl)
	@mkdir -p $(BUILD)/layout
	@rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cls_stage.tcl </dev/null > $(BUILD)/layout.log 2>&1 \
	    || { tail -20 $(BUILD)/layout.log; exit 1; }
	@grep -h "^layout:" $(BUILD)/layout.log
	@for gds in $(LAYOUT_GDS); do \
	    test -s $$gds || { echo "layout: $$gds was not written"; tail -20 $(BUILD)/layout.log; exit 1; }; \
	done

# Picture of the stage, which needs ImageMagick
plot: layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/plot.tcl </dev/null > $(BUILD)/plot.log 2>&1 \
	    || { tail -20 $(BUILD)/plot.log; exit 1; }
	@grep -h "^plot:" $(BUILD)/plot.log

# Eight conversions at typical on transistors, then their codes
demo: all
	signoff sim signoff/solace.toml convert --corner tt
	@echo "input (LSB)  code  decision sum over 8"
	@cat $(DEMO_DIR)/convert.dat

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := x_ss_cold,x_ff_hot_low,x_ff_cold_high,x_ff_passives_high,x_ss_passives_low
CROSSING_BENCHES := comparator switches startup loop residue

crossings: all
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    --out $(BUILD)/crossings > $(BUILD)/crossings.log 2>&1; status=$$?; cat $(BUILD)/crossings.log; exit $$status

# Worst on-conductance of every switch near mid-rail at the sign-off corners, outside CI
conductance: all
	signoff sim bench/conductance.toml switch_conductance --corner tt,ss_cold,ss_hot,ff_hot --samples 0 \
	    --out $(BUILD)/conductance

# Unit tests of the measurements and the control, then the whole sign-off
test: unit signoff

unit: cosim
	tclsh tests/run.tcl

# The configurations run side by side, the drawn stage's on two cores, and each log is printed
# when its run ends.
signoff: all
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); jobs=""; \
	    if [ $$name = cls_stage ]; then jobs="-j 2"; fi; \
	    echo "signoff run $${jobs:+$$jobs }$$config, log in $(BUILD)/$$name.signoff.log"; \
	    signoff run $$jobs $$config > $(BUILD)/$$name.signoff.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; \
	    cat $(BUILD)/$${entry#*:}.signoff.log; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)
