SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/driver.toml
CELLS := input_stage aux_n aux_p bias output_stage cmfb trim_dac trim_sense
CELL_CONFIGS := $(foreach cell,$(CELLS),signoff/$(cell).toml)
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

include logic/logic.mk

.PHONY: all layout merged settle test unit signoff op-table offset-split crossings results-table corners clean model-record trim-record trim-sweep placement

all: logic

layout:
	for script in $(sort $(wildcard layout/draw_*.py)); do $(PYTHON_EXE) $$script build/gds || exit 1; done

# the driver's benches simulate Magic's extraction with the parallel fingers merged (signoff/driver.toml),
# taken through each leaf's own configuration, because the driver's names the merged netlists. kept
# apart from layout, because the leaves' planted layout faults must build and then fail their lvs
merged: layout
	@mkdir -p build/merged
	for cell in $(CELLS); do \
		$(SIGNOFF) extract signoff/$$cell.toml --to build/extracted || exit 1; \
		python3 scripts/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

settle: logic merged
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) settle --corner tt > build/settle.log
	@cat build/settle.log
	@grep -o 'settle_ns=[0-9.]*' build/settle.log

unit: logic
	python3 -m pytest -q tests
	bash tests/test_sequencer_cosim.sh

# the leaves' configurations run one core at a time beside the driver's, whose last checks leave
# cores idle; their logs are printed after it
signoff: logic merged
	@mkdir -p build/cells
	@rm -f build/cells/status
	status=0; \
	( cells=0; for config in $(CELL_CONFIGS); do \
		$(SIGNOFF) run $$config -j 1 > build/cells/$$(basename $$config .toml).log 2>&1 || cells=1; \
	done; echo $$cells > build/cells/status ) & \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait; \
	for config in $(CELL_CONFIGS); do cat build/cells/$$(basename $$config .toml).log; done; \
	[ "$$(cat build/cells/status 2> /dev/null)" = 0 ] || status=1; \
	exit $$status

test: unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending

op-table: logic layout
	python3 scripts/op_table.py $(CORNERS) > doc/operating_point.rst

offset-split: logic layout
	python3 scripts/offset_split.py
	python3 scripts/offset_split.py --report tt > doc/offset_split.rst

crossings: logic layout
	python3 scripts/crossings.py > doc/crossings.rst

# the extracted side is the last make signoff (or .ci/run); the schematic side runs here, about
# three CPU hours
results-table: logic merged
	@mkdir -p build
	python3 scripts/results_table.py > build/results_table.md
	mv build/results_table.md doc/results_table.md

placement: plot-tools layout
	python3 layout/place_driver.py build/gds

corners: logic merged
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) settle --corner $$corner; done

clean:
	rm -rf build

.PHONY: plots plot-tools datasheet

# matplotlib is used by the plots alone, so the tests do not install it
plot-tools:
	@python3 -c "import matplotlib, numpy" 2> /dev/null || { \
		echo "make plots: matplotlib is missing, installing it with python3 -m pip install matplotlib numpy"; \
		python3 -m pip install -q matplotlib numpy; }
	@python3 -c "import matplotlib, numpy" || { echo "make plots: no matplotlib after the install" >&2; exit 1; }

plots: plot-tools logic merged
	python3 scripts/plots.py

datasheet: logic merged
	$(SIGNOFF) sim design/design.toml thd_floor --corner tt
	python3 scripts/datasheet_figures.py doc/datasheet_figures.rst

.PHONY: flow
flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow bash scripts/sequencer_flow.sh

model-record:
	python3 scripts/model_record.py

# the trim record on 30 mismatch samples at every corner, and the transistor search on the same
# 30 samples at tt (about four CPU hours), outside CI
trim-record: logic merged
	@mkdir -p build
	rm -f build/trim_record.log
	status=0; for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) trim_record --corner $$corner --samples 30 >> build/trim_record.log || status=1; \
	done; cat build/trim_record.log; exit $$status

trim-sweep: logic merged
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 30 > build/trim_sweep.log; status=$$?; cat build/trim_sweep.log; exit $$status
