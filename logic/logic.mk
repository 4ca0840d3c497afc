# -s names the top because ivlng loads the first root module it finds
build/logic/wake_sequencer.vvp: logic/wake_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s wake_sequencer -o $@ $<

.PHONY: logic
logic: build/logic/wake_sequencer.vvp
