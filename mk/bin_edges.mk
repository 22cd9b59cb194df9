# Ricora bin edges at k = 4
#
# Included by the top Makefile; outside CI.
#   make bin-edges  searches both edges of the k = 4 bin at tt, slow and fast, confirms the lower edge with
#                   200-clock frames, two simulations at once, and prints the table

BIN_EDGES_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BIN_EDGES_CONFIG := crossings/bin_edges.toml
BIN_EDGES_OUT := build/bin_edges
BIN_EDGES_SIM := signoff sim $(BIN_EDGES_CONFIG) bin_edges

# centres of the two searches, each 0.2 of the bin wide
BIN_EDGES_CENTRES := 0.06,1.1

.PHONY: bin-edges bin-edges-scan bin-edges-frames bin-edges-table

# one step after the other, since the frames' positions come from the searches
bin-edges:
	$(MAKE) --no-print-directory -C $(BIN_EDGES_ROOT) bin-edges-scan
	$(MAKE) --no-print-directory -C $(BIN_EDGES_ROOT) bin-edges-frames
	$(MAKE) --no-print-directory -C $(BIN_EDGES_ROOT) bin-edges-table

# edge searches, two at each corner
bin-edges-scan: cosim layout
	signoff validate $(BIN_EDGES_CONFIG)
	@mkdir -p $(BIN_EDGES_ROOT)/$(BIN_EDGES_OUT)
	cd $(BIN_EDGES_ROOT) && signoff sim $(BIN_EDGES_CONFIG) bin_scan --at centre=$(BIN_EDGES_CENTRES) -j 2 \
		--out $(BIN_EDGES_OUT)/scan >$(BIN_EDGES_OUT)/scan.log 2>&1; status=$$?; \
		cat $(BIN_EDGES_OUT)/scan.log; exit $$status

# 200-clock frames on the grid point just inside each corner's lower edge, and at tt the one just outside;
# tt runs first with its two frames, then slow and fast together
bin-edges-frames:
	@cd $(BIN_EDGES_ROOT) && \
	tt=$$(python3 scripts/bin_edges.py positions $(BIN_EDGES_OUT)/scan tt) && \
	slow=$$(python3 scripts/bin_edges.py positions $(BIN_EDGES_OUT)/scan slow inside) && \
	fast=$$(python3 scripts/bin_edges.py positions $(BIN_EDGES_OUT)/scan fast inside) || exit 1; \
	echo "bin-edges: frames at $$tt (tt), $$slow (slow), $$fast (fast)"; \
	$(BIN_EDGES_SIM) --corner tt --at position=$$tt -j 2 --out $(BIN_EDGES_OUT)/frames_tt \
		>$(BIN_EDGES_OUT)/frames_tt.log 2>&1; status=$$?; cat $(BIN_EDGES_OUT)/frames_tt.log; \
	$(BIN_EDGES_SIM) --corner slow --at position=$$slow --out $(BIN_EDGES_OUT)/frames_slow \
		>$(BIN_EDGES_OUT)/frames_slow.log 2>&1 & slow_job=$$!; \
	$(BIN_EDGES_SIM) --corner fast --at position=$$fast --out $(BIN_EDGES_OUT)/frames_fast \
		>$(BIN_EDGES_OUT)/frames_fast.log 2>&1 & fast_job=$$!; \
	wait $$slow_job || status=1; wait $$fast_job || status=1; \
	cat $(BIN_EDGES_OUT)/frames_slow.log $(BIN_EDGES_OUT)/frames_fast.log; exit $$status

bin-edges-table:
	cd $(BIN_EDGES_ROOT) && python3 scripts/bin_edges.py table $(BIN_EDGES_OUT)/scan \
		$(BIN_EDGES_OUT)/frames_tt $(BIN_EDGES_OUT)/frames_slow $(BIN_EDGES_OUT)/frames_fast \
		>$(BIN_EDGES_OUT)/table.md; status=$$?; cat $(BIN_EDGES_OUT)/table.md; exit $$status
