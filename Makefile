PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/netlists/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists rtl check signoff clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
$(BUILD)/netlists/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(dir $@)) $<
	@test -s $@

rtl: $(BUILD)/rtl/kaytrim_cal.vvp

$(BUILD)/rtl/kaytrim_cal.vvp: rtl/kaytrim_cal.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

check: all
	signoff run signoff/kaytrim.toml

clean:
	rm -rf $(BUILD)
