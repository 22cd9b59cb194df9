# Ricora build and checks

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SIGNOFF_CONFIG := signoff/ricora.toml

.PHONY: all demo test signoff python-packages crossings clean

all: cosim layout

include mk/logic.mk
include mk/layout.mk
include mk/bin_edges.mk
include mk/flow.mk
include mk/model.mk

# short frames at the typical corner
demo: cosim layout
	bash scripts/demo.sh

# measurement and logic tests
test: cosim python-packages test-logic
	python3 -m pytest -q tests

# pytest, installed once where it is missing
python-packages:
	@python3 -c "import pytest" 2>/dev/null || { echo "test: installing pytest"; python3 -m pip install --quiet pytest; }

# whole sign-off run, each configuration
signoff: cosim
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff: $$config"; signoff run $$config || exit 1; done

# each block's shortest bench at the crossings of the ranges, outside CI, two simulations at once;
# --samples 0 leaves out the 40-seed threshold row, so the threshold bench runs once, without mismatch;
# pipefail lets a missed row or a run without a figure fail make, not only the log
CROSSING_BENCHES := startup wakeup threshold noise bias_loop readout
crossings: cosim layout
	signoff validate crossings/crossings.toml
	bash -o pipefail -c 'signoff sim crossings/crossings.toml $(CROSSING_BENCHES) -j 2 --samples 0 --out build/crossings 2>&1 | tee build/crossings.log'

clean:
	rm -rf build
