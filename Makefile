# dunlin readout column

SIGNOFF ?= signoff
CONFIG := signoff/column.toml
CORE_CONFIG := signoff/column_core.toml

# The records' generators take several cores for up to an hour, so every checkout on the machine
# waits on this one lock and runs them one at a time.
RECORDS_LOCK ?= /tmp/dunlin-records.lock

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

# Read bench over a fixed list of gain codes and charges and the gain64 bench at every gain code,
# at tt, RECORD_PARALLEL ngspice runs at a time (4 unless set, about an hour); writes
# doc/cosim_variants.md and is not part of test
cosim-variants: all
	SIGNOFF=$(SIGNOFF) flock $(RECORDS_LOCK) tclsh benches/cosim_variants.tcl build/cosim_variants doc/cosim_variants.md

# Shortest bench of each block at the crossings of the specification's ranges, three ngspice runs
# at a time (about 40 minutes); writes doc/crossings.md and is not part of test
crossings: sequencer va gds
	SIGNOFF=$(SIGNOFF) flock $(RECORDS_LOCK) tclsh benches/crossings/crossings.tcl build/crossings doc/crossings.md

test: all
	tclsh tests/measure/run.tcl
	tclsh tests/sequencer/run.tcl bench
	tclsh tests/sequencer/run.tcl reset
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
