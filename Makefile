# dunlin readout column

SIGNOFF ?= signoff
CONFIG := signoff/column.toml

.PHONY: all va read test clean

all: sequencer va benches/read_save.inc

include rtl/rtl.mk

va: build/va/pinned_pd.osdi

build/va/pinned_pd.osdi: benches/va/pinned_pd.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# The read bench saves every net on a transistor terminal of the column; the list is generated
# from the cells and committed with its generator.
benches/read_save.inc: benches/read.sp $(wildcard cells/*.spice) benches/measure/save_nets.tcl benches/measure/netlist.tcl
	tclsh benches/measure/save_nets.tcl benches/read.sp $@

read: all
	$(SIGNOFF) sim $(CONFIG) read --corner tt

test: all
	tclsh tests/measure/run.tcl
	tclsh tests/sequencer/run.tcl bench
	tclsh tests/sequencer/run.tcl reset
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
