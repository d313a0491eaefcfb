PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/netlists/,$(addsuffix .spice,$(CELLS)))

.PHONY: all schematics netlists rtl layout flow unit test calibrate clean

all: netlists rtl layout

# regular schematics are typed out by their generators
schematics:
	@for generator in xschem/gen_*.py; do python3 $$generator || exit 1; done

netlists: schematics
	$(MAKE) $(NETLISTS) $(BUILD)/netlists/kaytrim_core.spice

# xschem exits 1 with no netlist when HOME has no .xschem
$(BUILD)/netlists/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(dir $@)) $<
	@test -s $@

# the core's netlist for its LVS: each cell's netlist as a subcircuit, then the core that joins them
$(BUILD)/netlists/kaytrim_core.spice: spice/kaytrim_core.spice $(NETLISTS)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(NETLISTS) $< > $@

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/kaytrim_*.tcl)))

# each script writes its cell's .mag and .gds into the folder it runs in
layout: $(addprefix $(BUILD)/layout/,$(addsuffix .gds,$(LAYOUTS)))

# the core places the other cells' .mag files, which their own scripts write beside their GDS
$(BUILD)/layout/kaytrim_core.gds: $(addprefix $(BUILD)/layout/,$(addsuffix .gds,$(filter-out kaytrim_core,$(LAYOUTS))))

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null
	@test -s $@

rtl: $(BUILD)/rtl/kaytrim_cal.vvp

$(BUILD)/rtl/kaytrim_cal.vvp: rtl/kaytrim_cal.sv rtl/kaytrim_clock_gate.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s kaytrim_cal -o $@ $^

# the calibration logic through the kit's stock OpenROAD flow, in build/flow
flow:
	python3 flow/run.py

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

# the project's own tests of its scripts, ahead of the sign-off
unit:
	python3 -m unittest discover -s tests -t . -p 'test_*.py' -v

# every configuration, whole
test: all unit
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

# two mismatch samples of the whole circuit calibrating itself at typical
calibrate: all
	signoff sim signoff/kaytrim.toml loop --corner tt --samples 2 -j 2

clean:
	rm -rf $(BUILD)
