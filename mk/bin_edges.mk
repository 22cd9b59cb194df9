# Ricora bin edges at k = 4
#
# Included by the top Makefile; outside CI.
#   make bin-edges  searches both edges of the k = 4 bin at tt, slow and fast, confirms the lower edge with
#                   200-clock frames, two simulations at once, and prints the table

BIN_EDGES_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BIN_EDGES_CONFIG := crossings/bin_edges.toml
BIN_EDGES_OUT := build/bin_edges
BIN_EDGES_POSITIONS := python3 scripts/bin_edges.py positions $(BIN_EDGES_OUT)/scan

# centres of the two searches, each 0.2 of the bin wide
BIN_EDGES_CENTRES := 0.06,1.1

.PHONY: bin-edges bin-edges-scan bin-edges-frames bin-edges-frames-tt bin-edges-frames-slow \
	bin-edges-frames-fast bin-edges-table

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

# 200-clock frames: at tt on the grid points either side of the lower edge, at slow and fast just inside it
bin-edges-frames:
	$(MAKE) --no-print-directory -C $(BIN_EDGES_ROOT) bin-edges-frames-tt
	$(MAKE) --no-print-directory -C $(BIN_EDGES_ROOT) -j 2 bin-edges-frames-slow bin-edges-frames-fast

bin-edges-frames-tt:
	cd $(BIN_EDGES_ROOT) && positions=$$($(BIN_EDGES_POSITIONS) tt) || exit 1; \
	echo "bin-edges: tt frames at $$positions"; \
	signoff sim $(BIN_EDGES_CONFIG) bin_edges --corner tt --at position=$$positions -j 2 \
		--out $(BIN_EDGES_OUT)/frames_tt >$(BIN_EDGES_OUT)/frames_tt.log 2>&1; status=$$?; \
		cat $(BIN_EDGES_OUT)/frames_tt.log; exit $$status

bin-edges-frames-slow bin-edges-frames-fast: bin-edges-frames-%:
	cd $(BIN_EDGES_ROOT) && positions=$$($(BIN_EDGES_POSITIONS) $* inside) || exit 1; \
	echo "bin-edges: $* frame at $$positions"; \
	signoff sim $(BIN_EDGES_CONFIG) bin_edges --corner $* --at position=$$positions \
		--out $(BIN_EDGES_OUT)/frames_$* >$(BIN_EDGES_OUT)/frames_$*.log 2>&1; status=$$?; \
		cat $(BIN_EDGES_OUT)/frames_$*.log; exit $$status

# every frame folder, those of further frames run by hand (frames_slow_0.08) too; each corner needs one
bin-edges-table:
	cd $(BIN_EDGES_ROOT) && frames=$$(ls -d $(BIN_EDGES_OUT)/frames_*/) || exit 1; \
	python3 scripts/bin_edges.py table $(BIN_EDGES_OUT)/scan $$frames >$(BIN_EDGES_OUT)/table.md; status=$$?; \
		cat $(BIN_EDGES_OUT)/table.md; exit $$status
