# Ricora build and checks

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SIGNOFF_CONFIG := signoff/ricora.toml

.PHONY: all demo test signoff crossings clean

all: cosim

include mk/logic.mk

# short frame at the typical corner
demo: cosim
	bash scripts/demo.sh

# measurement and logic tests
test: cosim test-logic
	python3 -m pytest -q tests

# whole sign-off run
signoff: cosim
	signoff run $(SIGNOFF_CONFIG)

# each block's shortest bench at the crossings of the ranges, outside CI, two simulations at once;
# --samples 0 leaves out the 40-seed threshold row, so the threshold bench runs once, without mismatch
CROSSING_BENCHES := startup wakeup threshold noise bias_loop readout
crossings: build/crossing_decks/threshold.spice
	signoff validate crossings/crossings.toml
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) -j 2 --samples 0 --out build/crossings 2>&1 | tee build/crossings.log

# The threshold bench's walk, set for a node near 31 fF, does not reach VTHR within 48 us on a node of
# 39 fF or more; the crossings run a copy that walks to 80 us, otherwise the same deck.
build/crossing_decks/threshold.spice: benches/threshold.spice
	mkdir -p $(dir $@)
	sed -e 's#^\.include lib/#.include ../../benches/lib/#' -e 's#^\.include \.\./circuits/#.include ../../circuits/#' \
	    -e 's#^tran 1n 48u 0 5n#tran 1n 80u 0 5n#' $< > $@
	grep -q '^tran 1n 80u 0 5n' $@

clean:
	rm -rf build
