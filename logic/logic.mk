# -s names the top because ivlng loads the first root module it finds
build/logic/wake_sequencer.vvp: logic/wake_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s wake_sequencer -o $@ $<

build/logic/driver_control.vvp: logic/driver_control.sv logic/wake_sequencer.sv logic/offset_trim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s driver_control -o $@ $^

.PHONY: logic
logic: build/logic/wake_sequencer.vvp build/logic/driver_control.vvp
