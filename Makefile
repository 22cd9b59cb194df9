# Ricora build and checks

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SIGNOFF_CONFIG := signoff/ricora.toml

.PHONY: all demo test signoff clean

all: cosim layout

include mk/logic.mk
include mk/layout.mk

# short frame at the typical corner
demo: cosim
	bash scripts/demo.sh

# measurement and logic tests
test: cosim test-logic
	python3 -m pytest -q tests

# whole sign-off run
signoff: cosim
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
