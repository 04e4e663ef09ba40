# Sequencer image for the ngspice co-simulation

.PHONY: sequencer
sequencer: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer -o $@ $<
