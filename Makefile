SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
export PDK := ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists rtl model controller cases test tone reference crossed mismatch phase_sweep signoff layout drawn clean

all: netlists rtl model controller layout

rtl: build/rtl/burst_controller.vvp

build/rtl/burst_controller.vvp: rtl/burst_controller.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# the real-number model, compiled once for every corner's terms
model: build/model/voutmixdac_model

build/model/voutmixdac_model: model/voutmixdac_model.sv
	@mkdir -p $(@D)
	verilator --binary -O3 -Wall -Wno-UNUSEDSIGNAL --Mdir build/model/obj -o voutmixdac_model $< -CFLAGS -O2 >build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log; exit 1; }
	cp build/model/obj/voutmixdac_model $@

# the controller routed by the kit's OpenROAD flow, at transistor level for the power_down testbench
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
ROUTED := build/flow/results/ihp-sg13g2/burst_controller/base
FLOW_FILES := $(wildcard flow/*.sh flow/*.mk flow/*.sdc flow/*.tcl flow/*.py)

controller: build/flow/burst_controller.spice

build/flow/burst_controller.spice: rtl/burst_controller.sv spice/burst_controller.spice $(FLOW_FILES)
	bash flow/run.sh build/flow
	python3 flow/spice_netlist.py $(ROUTED)/6_final.v $(ROUTED)/6_final.def spice/burst_controller.spice \
	  $(STDCELL)/spice/sg13g2_stdcell.spice $(STDCELL)/lef/sg13g2_stdcell.lef $@

cases:
	python3 -m measure.stimulus tests/cases

test: all
	python3 -m pytest -q tests

netlists: $(NETLISTS)

# the main job: the full-scale tone at the typical corner, with its spectrum
tone: all
	signoff sim signoff/voutmixdac.toml tone --corner tt
	python3 -m measure.plot build/signoff/voutmixdac.sim.tone/spec/tone/tt doc/tone_spectrum_tt.png "tone at tt, extracted array"

# runs too long for CI, each recorded in doc/, failures too
LONG := signoff/long/voutmixdac_long.toml
CROSSINGS := ss_cold_high,ff_hot_low,ss_cold_bcs,ss_hot_bcs,ff_hot_wcs
BLOCK_BENCHES := mixing_cell lo_buffer master_bias lo_divider clock_gate

# the tone against the first cut's tone (18-sample lead-in, 5 ps step), the reference for every shorter run
CORNERS := tt,ss_cold,ss_hot,ff_hot
REFERENCE_JOBS ?= 4

reference: all
	{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no -- . ':(exclude)doc'; } >build/reference_tree.txt
	-signoff sim $(LONG) tone_reference tone --corner $(CORNERS) -j $(REFERENCE_JOBS) --out build/reference
	python3 -m measure.reference build/reference build/reference_tree.txt doc/reference.md

crossed: all
	-signoff sim $(LONG) $(BLOCK_BENCHES) --corner $(CROSSINGS) -j 2 --out build/crossed
	{ echo "Written by \`make crossed\` from build/crossed/spec/table.md (schematic, run on commit $$(git rev-parse --short HEAD))."; echo; \
	  cat build/crossed/spec/table.md; } > doc/crossed_corners.md

mismatch: all
	-signoff sim $(LONG) lo_feedthrough --corner ss_hot,ff_hot --samples 8 -j 4 --out build/mismatch
	{ echo "Written by \`make mismatch\` from build/mismatch/spec/table.md (seeds 1 to 8, run on commit $$(git rev-parse --short HEAD); the whole circuit with the extracted mixing_array, which signoff labels schematic)."; echo; \
	  cat build/mismatch/spec/table.md; } > doc/mismatch.md

# the switch transition moved over one LO period in eighths, at tt; build/spice holds the IP with the divider
# clocked from its own pins
SWEPT := build/spice/voutmixdac_swept.spice

phase_sweep: all $(SWEPT)
	{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no -- . ':(exclude)doc'; } >build/phase_sweep_tree.txt
	-signoff sim $(LONG) phase_sweep --corner tt --at phase=0,1,2,3,4,5,6,7 -j 2 --out build/phase_sweep
	python3 -m measure.phase_sweep build/phase_sweep build/phase_sweep_tree.txt doc/phase_sweep.md doc/phase_sweep.png

$(SWEPT): spice/voutmixdac.spice benches/phase_sweep_netlist.py
	python3 benches/phase_sweep_netlist.py $< $@

signoff: all
	signoff run signoff/voutmixdac.toml

# mixing_array drawn in Magic, and its LVS schematic: the leaf netlists without their wire-load
# estimates (the cparasitic instances), which extraction replaces
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ARRAY_LEAVES := $(addprefix build/netlists/,source_array.spice mixing_cell_w8.spice mixing_cell_w4.spice mixing_cell_w2.spice mixing_cell_w1.spice)

layout: drawn build/layout/mixing_array.merged.spice

# the layout and its LVS schematic alone, for the planted fault: signoff extract refuses a layout that fails LVS
drawn: build/layout/mixing_array.gds build/layout/mixing_array.spice

build/layout/mixing_array.gds: layout/mixing_array.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -E '^(source cell|mixing_array:)' build/layout/magic.log
	@test -s $@

build/layout/mixing_array.spice: spice/mixing_array.spice $(ARRAY_LEAVES)
	@mkdir -p $(@D)
	{ cat spice/mixing_array.spice; grep -hv ' cparasitic ' $(ARRAY_LEAVES); } >$@

# the whole circuit simulates this one: Magic's extraction with the fingers of each device merged
build/layout/mixing_array.merged.spice: build/layout/mixing_array.gds build/layout/mixing_array.spice layout/merge_fingers.py
	signoff extract signoff/mixing_array.toml mixing_array
	python3 layout/merge_fingers.py build/extracted/mixing_array.spice build/layout/mixing_array.spice mixing_array $@

doc/mixing_array.png: build/layout/mixing_array.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@ 900

# undo in memory: xschem runs started in the same second can otherwise exit without a netlist
build/netlists/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@

clean:
	rm -rf build
