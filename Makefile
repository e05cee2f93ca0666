SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# undo in memory: xschem runs started in the same second can otherwise exit without a netlist
build/netlists/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@

clean:
	rm -rf build
