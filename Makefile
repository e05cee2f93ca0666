SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists rtl cases test tone signoff clean

all: netlists rtl

rtl: build/rtl/burst_controller.vvp

build/rtl/burst_controller.vvp: rtl/burst_controller.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

cases:
	python3 -m measure.stimulus tests/cases

test: all
	python3 -m pytest -q tests

netlists: $(NETLISTS)

# the main job: the full-scale tone at the typical corner, with its spectrum
tone: all
	signoff sim signoff/voutmixdac.toml tone --corner tt
	python3 -m measure.plot build/signoff/voutmixdac.sim.tone/spec/tone/tt doc/tone_spectrum_tt.png "tone at tt, schematic"

signoff: all
	signoff run signoff/voutmixdac.toml

# undo in memory: xschem runs started in the same second can otherwise exit without a netlist
build/netlists/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@

clean:
	rm -rf build
