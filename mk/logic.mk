# Ricora counter logic targets
#
# Included by the top Makefile.
#   make cosim       builds build/cosim/ricora_counter_cosim.so for d_cosim
#   make test-logic  runs the Icarus reset test and the Verilator test

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LOGIC_BUILD := $(LOGIC_ROOT)/build

COUNTER_SOURCE := $(LOGIC_ROOT)/rtl/ricora_counter.sv
COUNTER_WRAPPER := $(LOGIC_ROOT)/cosim/ricora_counter_cosim.v
COUNTER_LIBRARY := $(LOGIC_BUILD)/cosim/ricora_counter_cosim.so

.PHONY: cosim test-logic

cosim: $(COUNTER_LIBRARY)

# vlnggen names the library after its first .v argument, so the wrapper goes last.
# It exits 0 on failure, so the library is removed first and looked for after.
$(COUNTER_LIBRARY): $(COUNTER_SOURCE) $(COUNTER_WRAPPER)
	@echo "cosim: building $@"
	@mkdir -p $(dir $@)
	@rm -rf $@ $(LOGIC_BUILD)/cosim/ricora_counter_cosim_obj_dir
	cd $(LOGIC_BUILD)/cosim && ngspice vlnggen -- -j 1 -sv $(COUNTER_SOURCE) $(COUNTER_WRAPPER) \
		>vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(LOGIC_BUILD)/cosim/vlnggen.log; echo "cosim: vlnggen made no library"; exit 1; }
	@echo "cosim: built $@"

test-logic:
	bash $(LOGIC_ROOT)/tests/logic/run.sh $(LOGIC_BUILD)/logic
