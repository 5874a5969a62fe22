PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_CELLS := $(KIT)/spice/sg13g2_stdcell.spice
JOBS ?= $(shell nproc)
CONFIG := signoff/mdac.toml

.PHONY: all stage rtl gates layout merged test check mismatch crossed clean

# The whole stage converting at typical, with its figures
all: stage

stage: rtl layout merged
	signoff sim $(CONFIG) stage20 --corner tt; status=$$?; \
	cat build/signoff/mdac.sim.stage20/spec/stage20/tt/post.log; exit $$status

rtl: build/rtl/sequencer.vvp

gates: build/synth/sequencer.spice

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -s sequencer_cosim -o $@ $<

build/synth/sequencer.v: rtl/sequencer.sv synth/sequencer.tcl
	mkdir -p $(@D)
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c synth/sequencer.tcl

build/synth/sequencer.spice: build/synth/sequencer.v tools/gates2spice.tcl
	tclsh tools/gates2spice.tcl $< $(KIT_CELLS) $@

# CORE LAYOUT
# Each script draws one cell with the kit's device generators and writes its GDS last, so a
# script that stops early leaves no GDS behind.
LAYOUT_CELLS := ota cmfb1 cmfb2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic's netlist of each drawn cell, and the same with the parallel fingers joined, which the
# stage's configurations simulate
merged: $(LAYOUT_CELLS:%=build/merged/%.spice)

build/extracted/%.spice: build/layout/%.gds signoff/core.toml
	signoff extract signoff/core.toml $*
	test -s $@

build/merged/%.spice: build/extracted/%.spice tools/merge_fingers.tcl
	mkdir -p $(@D)
	tclsh tools/merge_fingers.tcl $< $@

.SECONDARY: $(LAYOUT_CELLS:%=build/extracted/%.spice)

build/layout/%.gds: layout/%.tcl layout/drawing.tcl
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	test -s $@

test: build/tests/reset.vvp
	tclsh tests/all.tcl
	vvp -n build/tests/reset.vvp

build/tests/reset.vvp: tests/sequencer_reset_tb.sv rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Everything that CI runs: every configuration in signoff/, each to its verdict, then the status
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# signoff/mdac.toml holds most of the work and ends on one long power run, so the smaller
# configurations run beside it on two jobs, one after the other, and print their verdicts after it.
SIDE_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

check: rtl gates layout merged test
	mkdir -p build/check
	rm -f build/check/*
	status=0; \
	( for config in $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config -j 2 >build/check/$$name.log 2>&1; echo $$? >build/check/$$name.status; \
	done ) & \
	side=$$!; \
	signoff run $(CONFIG) -j $(JOBS) || status=1; \
	wait $$side; \
	for config in $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/check/$$name.log; \
		test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || { echo "signoff run $$config did not pass"; status=1; }; \
	done; \
	exit $$status

# RECORDED STUDIES
# Too long for CI. Each prints its table; the figures are recorded in doc/records/.
mismatch: rtl layout merged
	signoff run studies/mismatch.toml -j $(JOBS) --out build/studies/mismatch; status=$$?; \
	cat build/studies/mismatch/spec/table.md; exit $$status

# Each block's shortest bench at the crossings of passives against transistors
CROSSED := ss_cold_fast_passives,ss_hot_fast_passives,ff_cold_slow_passives,ff_hot_slow_passives,ff_hot_low_supply

# A row missed at a crossing is a finding, so both halves run and the status comes last.
crossed: rtl layout merged
	status=0; \
	signoff sim studies/crossed.toml loops cm_step startup --corner $(CROSSED) --at lowrate=0,1 \
		-j $(JOBS) --out build/studies/crossed_modes || status=1; \
	signoff sim studies/crossed.toml amp_step mdac_switch subadc_tran --corner $(CROSSED) \
		-j $(JOBS) --out build/studies/crossed || status=1; \
	exit $$status


.DELETE_ON_ERROR:

clean:
	rm -rf build
