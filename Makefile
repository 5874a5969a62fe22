PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_CELLS := $(KIT)/spice/sg13g2_stdcell.spice
JOBS ?= $(shell nproc)
CONFIG := signoff/mdac.toml

.PHONY: all stage rtl gates layout merged test check mismatch crossed tolerance plots clean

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

test:
	tclsh tests/all.tcl

# TOLERANCE STUDY
# The stage benches run at reltol 1e-3 (their parameter tolerance). They run here at every corner
# at that tolerance and at 1e-4, and doc/records/tolerance.md compares the two. A missed row
# stops neither run.
tolerance: rtl layout merged
	-signoff sim $(CONFIG) stage20 stage5 -j $(JOBS) --out build/tolerance/bench
	-signoff sim $(CONFIG) stage20 stage5 -j $(JOBS) --at tolerance=1e-4 --out build/tolerance/tight

# DATASHEET PLOTS
# The curves of doc/datasheet.md from one run of their benches at tt. matplotlib comes from PyPI
# into build/venv, because the machine's Python has none.
PLOTS_RUN := build/plots/run

plots: rtl layout merged build/venv/bin/python
	signoff sim $(CONFIG) stage20 loops noise thresholds --corner tt -j $(JOBS) --out $(PLOTS_RUN)
	build/venv/bin/python tools/plots.py $(PLOTS_RUN) doc

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib

# LOGIC TESTBENCH
# The sequencer drives the stage model at both rates and through reset. The run ends with
# "failures = N" and exits 0 whenever it got that far, so a count above zero is judged by the
# logic_bench row and is never mistaken for a crash.
LOGIC_DIR ?= build/logic
LOGIC_SOURCES := tests/logic_tb.sv tests/sequencer_checker.sv rtl/sequencer.sv model/stage_model.sv

.PHONY: logic
logic:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -s logic_tb -o $(LOGIC_DIR)/logic_tb.vvp $(LOGIC_SOURCES)
	vvp -n $(LOGIC_DIR)/logic_tb.vvp +stage_params=tests/cases/logic_stage_params.txt +noiseless

# LOGIC LAYOUT
# The stock OpenROAD flow on the netlist of make gates, into build/flow/, on two cores
.PHONY: flow
flow: gates
	flow/run.sh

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


# LINEARITY
# DNL and INL of a 12-bit converter made of the stage model and an ideal back end, at each corner
# on that corner's own parameters from the model bench. Outside CI; doc/records/linearity.md holds
# the result.
LINEARITY_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: linearity linearity_force
linearity: $(LINEARITY_CORNERS:%=build/linearity/%.txt)
	@for corner in $(LINEARITY_CORNERS); do \
		printf '%-8s %s\n' $$corner "$$(tr '\n' ' ' <build/linearity/$$corner.txt)"; \
	done

build/linearity/stage_model_tb.vvp: rtl/sequencer.sv model/stage_model.sv model/stage_model_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -s stage_model_tb -o $@ $^

# A missed row of the model bench still leaves its parameters, and only a run that wrote none stops.
build/linearity/%.txt: build/linearity/stage_model_tb.vvp layout merged linearity_force
	rm -f build/linearity/$*/spec/model/$*/stage.params
	signoff sim $(CONFIG) model --corner $* --out build/linearity/$* \
		|| test -s build/linearity/$*/spec/model/$*/stage.params
	vvp -n $< +test=ramp +noiseless +stage_params=build/linearity/$*/spec/model/$*/stage.params \
		>build/linearity/$*.log
	grep -E '^(dnl_lsb|inl_lsb|missing_codes) = ' build/linearity/$*.log >$@

.DELETE_ON_ERROR:

clean:
	rm -rf build
