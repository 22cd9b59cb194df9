# Ricora per-frame model table
#
# Included by the top Makefile; outside CI.
#   make model-frame MODEL_PARAMETERS=path   whole 30 ms frames of every corner in a parameter file that a
#                                            model bench run wrote, from the dark floor to 4 clocks a reset;
#                                            writes build/model/frame.csv and build/model/summary.txt

MODEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
MODEL_OUT := build/model

.PHONY: model-frame

# The parameters come only from a simulation run, so there is no default file.
model-frame:
	@if [ -z "$(MODEL_PARAMETERS)" ]; then \
		echo "model-frame: no parameter file; give the one a model bench run wrote: make model-frame MODEL_PARAMETERS=path/to/parameters.json"; \
		exit 1; fi
	cd $(MODEL_ROOT) && python3 model/frame_table.py $(abspath $(MODEL_PARAMETERS)) $(MODEL_OUT)
