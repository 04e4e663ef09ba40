# dunlin readout column

SIGNOFF ?= signoff
CONFIG := signoff/column.toml

.PHONY: all va read test clean

all: sequencer va

include rtl/rtl.mk

va: build/va/pinned_pd.osdi

build/va/pinned_pd.osdi: benches/va/pinned_pd.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

read: all
	$(SIGNOFF) sim $(CONFIG) read --corner tt

test: all
	tclsh tests/measure/run.tcl
	tclsh tests/sequencer/run.tcl bench
	tclsh tests/sequencer/run.tcl reset
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
