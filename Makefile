SIGNOFF ?= signoff
CONFIG := signoff/driver.toml
CORNERS := tt ss_cold ss_hot ff_cold

include logic/logic.mk

.PHONY: all settle test unit signoff op-table corners clean

all: logic

settle: logic
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) settle --corner tt > build/settle.log
	@cat build/settle.log
	@grep -o 'settle_ns=[0-9.]*' build/settle.log

unit: logic
	python3 -m pytest -q tests
	bash tests/test_sequencer_cosim.sh

signoff: logic
	$(SIGNOFF) run $(CONFIG)

test: unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending

op-table: logic
	python3 scripts/op_table.py $(CORNERS) > doc/operating_point.rst

corners: logic
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) settle --corner $$corner; done

clean:
	rm -rf build
