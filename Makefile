# dunlin readout column

SIGNOFF ?= signoff
CONFIG := signoff/column.toml
CORE_CONFIG := signoff/column_core.toml

.PHONY: all va gds read test follower-sweep cosim-variants crossings clean

all: sequencer va gds benches/read_save.inc

include rtl/rtl.mk

va: build/va/pinned_pd.osdi

build/va/pinned_pd.osdi: benches/va/pinned_pd.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Drawn core, from the kit's PCells
# Two KLayout processes that load the kit's PCell library at once can race on its generated
# modules, so every KLayout build on the machine, from any checkout, takes the same lock.
KLAYOUT_LOCK ?= /tmp/dunlin-klayout.lock

gds: build/gds/column_core.gds

build/gds/column_core.gds: layout/column_core.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout flock $(KLAYOUT_LOCK) klayout -zz -r $< -rd output=$@

# The read bench saves every net on a transistor terminal of the column; the list is generated
# from the cells and committed with its generator.
benches/read_save.inc: benches/read.sp $(wildcard cells/*.spice) benches/measure/save_nets.tcl benches/measure/netlist.tcl
	tclsh benches/measure/save_nets.tcl benches/read.sp $@

read: all
	$(SIGNOFF) sim $(CONFIG) read --corner tt

# Follower size and current against gate current and noise, at tt and ff at 105 C (needs gnuplot)
follower-sweep:
	tclsh benches/follower/sweep.tcl build/follower doc/follower_sweep.md doc/follower_sweep.png

# Read and gain64 benches over a fixed list of gain codes and charges at tt, three ngspice runs at
# a time (about half an hour); writes doc/cosim_variants.md and is not part of test
cosim-variants: all
	SIGNOFF=$(SIGNOFF) tclsh benches/cosim_variants.tcl build/cosim_variants doc/cosim_variants.md

# Shortest bench of each block at the crossings of the specification's ranges, three ngspice runs
# at a time (about 35 minutes); writes doc/crossings.md and is not part of test
crossings: sequencer va gds
	SIGNOFF=$(SIGNOFF) tclsh benches/crossings/crossings.tcl build/crossings doc/crossings.md

test: all
	tclsh tests/measure/run.tcl
	tclsh tests/sequencer/run.tcl bench
	tclsh tests/sequencer/run.tcl reset
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
