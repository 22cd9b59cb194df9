# Ricora pixel core layout
#
# Included by the top Makefile.
#   make layout      draws build/layout/pixel_core.gds from layout/pixel_core.tcl in batch Magic
#   make layout-png  renders doc/pixel_core_layout.png from it

LAYOUT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LAYOUT_GDS := build/layout/pixel_core.gds
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

# Magic exits 0 even when the script fails, so the GDS is removed first and looked for after.
layout:
	@echo "layout: drawing $(LAYOUT_GDS)"
	@mkdir -p $(LAYOUT_ROOT)/build/layout
	@rm -f $(LAYOUT_ROOT)/$(LAYOUT_GDS)
	cd $(LAYOUT_ROOT) && magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/pixel_core.tcl \
		>build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@grep '^pixel_core:' $(LAYOUT_ROOT)/build/layout.log
	@test -f $(LAYOUT_ROOT)/$(LAYOUT_GDS) || { cat $(LAYOUT_ROOT)/build/layout.log; echo "layout: no GDS written"; exit 1; }

layout-png: layout
	cd $(LAYOUT_ROOT) && $(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_GDS) doc/pixel_core_layout.png 600
