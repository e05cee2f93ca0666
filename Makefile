SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists rtl cases test tone reference crossed mismatch signoff clean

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

# runs too long for CI, each recorded in doc/, failures too
LONG := signoff/long/voutmixdac_long.toml
CROSSINGS := ss_cold_high,ff_hot_low,ss_hot_bcs,ff_hot_wcs
BLOCK_BENCHES := mixing_cell lo_buffer master_bias lo_divider clock_gate

# the first cut's tone (18-sample lead-in, 5 ps step), the reference for every shorter run
reference: all
	signoff sim $(LONG) tone_reference --corner tt -j 1 --out build/reference

crossed: all
	-signoff sim $(LONG) $(BLOCK_BENCHES) --corner $(CROSSINGS) -j 4 --out build/crossed
	{ echo "Written by \`make crossed\` from build/crossed/spec/table.md (schematic)."; echo; \
	  cat build/crossed/spec/table.md; } > doc/crossed_corners.md

mismatch: all
	-signoff sim $(LONG) lo_feedthrough --corner ss_hot,ff_hot --samples 8 -j 8 --out build/mismatch
	{ echo "Written by \`make mismatch\` from build/mismatch/spec/table.md (schematic, seeds 1 to 8)."; echo; \
	  cat build/mismatch/spec/table.md; } > doc/mismatch.md

signoff: all
	signoff run signoff/voutmixdac.toml

# undo in memory: xschem runs started in the same second can otherwise exit without a netlist
build/netlists/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@

clean:
	rm -rf build
