PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_CELLS := $(KIT)/spice/sg13g2_stdcell.spice
JOBS ?= $(shell nproc)
CONFIG := signoff/mdac.toml

.PHONY: all stage rtl gates test check clean

# The whole stage converting at typical, with its figures
all: stage

stage: rtl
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

test: build/tests/reset.vvp
	tclsh tests/all.tcl
	vvp -n build/tests/reset.vvp

build/tests/reset.vvp: tests/sequencer_reset_tb.sv rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Everything that CI runs
check: rtl gates test
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
